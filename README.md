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

Every figure below is from the schematic (hand-written SPICE on the kit's models, with estimated wire loads), at the corners of `signoff/nutap.limits.toml`. No block is drawn yet, and the loop model is not built, so the model's rows are open. `signoff/pending` lists every open row with its reason.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| dco.f_low_ghz | at most 3.0 | 1.363 | 0.748 | 2.574 | dco bench in `signoff run`, `make bench BLOCK=dco` |
| dco.f_high_ghz | at least 5.0 | 8.051 | 5.634 | 11.26 | dco bench |
| dco.overlap_min_pct | at least 20 | 75.5 | 80.1 | 69.9 | dco bench |
| tau.error_pct | at most 0.8 | 13.4, open | 2.05, open | open | cut-down tau bench run (seed 1, 4 phi points, 3.0 GHz); the full bench, `make bench BLOCK=tau`, takes 8 to 9 core-hours a corner |
| tau.offset_pct | at most 3.0 | 16.5, open | 2.8, open | open | same cut-down run |
| loop.locked | 1 | open | open | open | settling run, `make settle` (outside CI) |
| loop.power_mw | at most 32 | open | | | loop bench, `make loop`: the transistor run stops at 16.5 ns of 72 at tt |
| logic.failures | 0 | 0 | | | logic bench, Icarus |
| logic.unknown_outputs | 0 | 0 | | | logic reset test, Icarus |

Block figures without a row of their own:

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| DCO fine LSB (% of f) | 0.0159 | 0.0302 | 0.0057 | dco bench |
| DCO smallest fine range (% of f) | 5.88 | 6.44 | 5.04 | dco bench |
| DCO power at 4 GHz (mW) | 0.68 | 0.41 | 1.17 | dco bench |
| TDC LSB at its input (ps) | 19.2 | 27.4 | 13.7 | tdc bench, `make bench BLOCK=tdc` |
| TDC largest DNL (LSB) | 0.17 | 0.20 | 0.20 | tdc bench |
| TDC DONE after CMP_N (ps) | 244 | 343 | 177 | tdc bench |
| counter errors at 3, 5 and 8 GHz | 0 | 0 | 0 | counter bench |
| refbuf FREF delay (ps) | 22.9 | 27.6 | 18.9 | refbuf bench |

The DCO's tuning curves at tt (dco bench, schematic) are in `doc/dco_tuning.png`.

The whole loop on transistors simulates at about 26 s of one core per nanosecond at tt, so it runs in two parts, as the plan allows: a settling run with a behavioural oscillator and counter fitted to the dco bench at the corner, and a short run of every block on transistors that checks the count, the sign of the correction and the power. The settling run takes about 100 minutes at tt and has not been run to lock. The short transistor run stops with "timestep too small" after 16.5 ns at tt, and its first cycles count 6 to 10 CKV edges a reference cycle where 16 are due, so the transistor loop is not closed yet.

## Use

```
make loop CORNER=tt      # the closed loop on transistors, logic co-simulated, prints its figures
make test                # the Python tests, then the whole sign-off run
```

`make bench BLOCK=dco CORNER=ff` runs one block's bench at one corner, and `make settle CORNER=tt` runs the loop's settling run. The corners are tt, ss and ff. The blocks are the benches of `signoff/nutap.toml` and of `benches/sweeps.toml`, which holds the tau bench: it takes hours a corner, so it runs outside CI.

The project needs ngspice 45 with its XSPICE code models, Verilator, Icarus Verilog, Yosys, Python 3.11 with NumPy, Matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the specification's limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not yet met and parts not yet built.
