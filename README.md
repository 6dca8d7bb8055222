# nutap

nutap is a 3.0 to 5.0 GHz fractional-N digital PLL IP for the transmit clock of a multi-rate serial link on ASAP7 at 0.7 V. It locks to a 250 MHz reference with frequency control words from 12.0 to 20.0 and an 8 MHz loop bandwidth. Its phase detector is a time-mode arithmetic unit (TAU) that cancels the fractional offset against the oscillator's own period before a 4-bit flash TDC digitises it, after Z. Gao et al., "A Low-Spur Fractional-N PLL Based on a Time-Mode Arithmetic Unit," IEEE Journal of Solid-State Circuits, 2023. A counter path pulls the frequency whenever the phase error leaves the TDC's range. The analog blocks are hand-written SPICE on the kit's BSIM-CMG models. The logic is synthesisable SystemVerilog clocked at the reference rate, co-simulated with the transistors through ngspice d_cosim and Verilator.

```
 FREF_IN ─► refbuf ─┬─ FREF ─────────────► tau ─ CMP_P, CMP_N ─► tdc ─ D[3:0], RANGE, VALID, PAR ─┐
                    └─ CKR (FREF retimed by CKV) ──► counter ─ COUNT[7:0] ─┐                      │
                                          ▲                      logic (CKR) ◄───────────────────┘
                 ┌─── CKV ────────────────┴── tau, counter, refbuf         │  EARLY, LATE from tau
  dco ◄─ BAND[5:0], FINE[9:0] ─────────────────────────────────────────────┤
   └─ CKV ─► outbuf ─► CKOUT (serializer clock load)    tau ◄─ NR[2:0], NC[7:0], SELDLY, LEAD
```

## Results

RESULTS_TABLE

## Use

```
make loop CORNER=tt      # the closed loop on transistors, logic co-simulated, prints its figures
make test                # the Python tests, then the whole sign-off run
```

`make bench BLOCK=dco CORNER=ff` runs one block's bench at one corner. The corners are tt, ss and ff. The blocks are the benches of `signoff/nutap.toml`.

The project needs ngspice 45 with its XSPICE code models, Verilator, Icarus Verilog, Yosys, Python 3.11 with NumPy, Matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the specification's limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not yet met and parts not yet built.
