# nutap

nutap is a 3.0 to 5.0 GHz fractional-N digital PLL IP for the transmit clock of a multi-rate serial link on ASAP7 at 0.7 V. It locks to a 250 MHz reference with frequency control words from 12.0 to 20.0 and an 8 MHz loop bandwidth. Its phase detector is a time-mode arithmetic unit (TAU) that cancels the fractional offset against the oscillator's own period before a 4-bit flash TDC digitises it, after Z. Gao et al., "A Low-Spur Fractional-N PLL Based on a Time-Mode Arithmetic Unit," IEEE Journal of Solid-State Circuits, 2023. A counter path pulls the frequency whenever the phase error leaves the TDC's range. The analog blocks are hand-written SPICE on the kit's BSIM-CMG models. The logic is synthesisable SystemVerilog clocked at the reference rate, co-simulated with the transistors through ngspice d_cosim and Verilator.

```
 FREF_IN ─► refbuf ─┬─ FREF ──────────────┬─► tau ─ CMP_P, CMP_N ─► tdc ─ T[14:0], RANGE, DONE ─┐
                    │                     └─► logic: handover (FREF) ◄─────────────────────────┘
                    └─ CKR (FREF retimed by CKV) ──► counter ─ COUNT[7:0] ─► logic (CKR)
                 ┌─── CKV ── tau, counter, refbuf                          │  EARLY, LATE from tau
  dco ◄─ BAND[5:0], FINE[9:0] ─────────────────────────────────────────────┤
   └─ CKV ─► outbuf ─► CKOUT (serializer clock load)    tau ◄─ NR[2:0], NC[7:0], SELDLY, LEAD (handover)
```

The codes for the TAU and its results cross in the logic's `handover` register bank on FREF rising edges: NR and NC are launched for the next cycle, LEAD for the running one, SELDLY comes from a CKR register, and T, RANGE, DONE, EARLY and LATE are captured at the next edge. The thermometer-to-binary encoder is in the logic too, so the transistor netlists hold only what must be analog.

## Results

Every figure below is from the schematic (hand-written SPICE on the kit's models, with estimated wire loads) or from the loop model, as its run says, at the corners of `signoff/nutap.limits.toml`. "CI run" is the sign-off run of `make test` on a clean clone with these circuits, in which the loop's settling run was allowed 72 reference cycles (the bench now allows 56). No block is drawn yet.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| dco.f_low_ghz | at most 3.0 | 1.363 | 0.748 | 2.572 | dco bench, CI run |
| dco.f_high_ghz | at least 5.0 | 8.052 | 5.586 | 11.32 | dco bench, CI run |
| dco.overlap_min_pct | at least 20 | 79.3 | 80.2 | 76.0 | dco bench, CI run |
| tau.error_pct | at most 0.8 | 10.9, open | not run | not run | tau bench at tt (`make bench BLOCK=tau`, outside CI), before the lead-in was recentred; taken from its waveforms, because the bench stopped on EARLY cycles at seed 3 |
| tau.offset_pct | at most 3.0 | 8.1, open | not run | not run | same tau bench run |
| model.spur_dbc | at most -30 | open | open | open | model bench, CI run: no TAU error table at any corner |
| model.jitter_ps | at most 5 | 2.91 | 4.57 | 1.81 | model bench, CI run, from the noise budget (estimate); not recorded, because the bench fails on the spur |
| model.bw_mhz | 6 to 10 | 8.28 | 8.21 | 8.27 | model bench, CI run (z-domain loop with the calibrated gains); not recorded |
| model.peaking_db | at most 1.5 | 0.66 | 0.66 | 0.66 | as bw_mhz |
| model.cold_lock_us | at most 3 | 1.99 | 2.45 | 3.06 | model bench, CI run; not recorded |
| model.relock_us | at most 1 | none | 3.03 | 3.69 | model bench, CI run: at tt the step from FCW 19.61 to 20.0 never relocked |
| loop.locked | 1 | 0 | not recorded | not recorded | loop bench at tt (`make loop`, settling run 56 cycles, transistor run with 4 valid cycles of 10, code 1 to 6 LSB, one count error); at ss and ff the CI run's settling run timed out and stopped with "timestep too small" |
| loop.power_mw | at most 32 | 0.79 | | | loop bench transistor run at tt (`make loop`), mean over its cycles after the first two |
| logic.failures | 0 | 0 | | | logic bench (Icarus), CI run |
| logic.unknown_outputs | 0 | 0 | | | logic reset test (Icarus), CI run |

Block figures without a row of their own:

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| DCO fine LSB (% of f) | 0.0160 | 0.0300 | 0.0076 | dco bench, CI run |
| DCO smallest fine range (% of f) | 5.90 | 6.46 | 5.12 | dco bench, CI run |
| DCO power at 4 GHz (mW) | 0.664 | 0.391 | 1.140 | dco bench, CI run |
| TDC LSB at its input (ps) | 21.5 | 29.0 | 16.2 | tdc bench, `make bench BLOCK=tdc` (sign-off skips it, as no row uses it) |
| TDC largest DNL (LSB) | 0.28 | 0.14 | 0.21 | tdc bench |
| TDC DONE after the later CMP edge (ps) | 77 | 109 | 56 | tdc bench |
| counter errors at 3, 5 and 8 GHz | 0 | 0 | 0 | counter bench |
| refbuf FREF delay (ps) | 22.9 | 27.6 | 18.9 | refbuf bench |
| TAU register time constant at RT = 8 (ns) | 2.00 | 2.86 | 1.31 | register deck, `python3 -m nutap.tau_leaves register` |
| TAU unit-node residue of the form NR(8 - NR) (% of T_CKV) | 0.09 | 0.37 | 0.04 | register deck |
| TAU slicer offset at the input, worst of 8 seeds (ps) | 3.2 | 10.1 | 6.3 | slicer deck, `python3 -m nutap.tau_leaves slicer` |
| jitter by source: ring, TAU input, TDC, DCO (ps rms, estimate) | 0.92, 2.74, 0.22, 0.16 | 1.48, 4.31, 0.22, 0.30 | 0.63, 1.68, 0.22, 0.08 | noise budget, `make budget` |

The DCO's tuning curves at tt are in `doc/dco_tuning.png`, the phase noise by source at tt (noise budget, an estimate from simulated sensitivities and device noise, reference excluded) in `doc/phase_noise.png`, and the settling and transistor runs of the loop at tt in `doc/loop_lock.png`.

In the CI run's settling run at tt (72 cycles) the LEAD search ended at 40, the code fell from 12 to mid-scale by cycle 31 and stayed within one LSB of it for 20 cycles, but at cycle 48, where NR steps from 0 to 1, three cycles went EARLY and restarted the lock detector, so lock did not assert within the run's 72 cycles. The plan's 56 cycles are fewer than reset, search, the lock detector's 32 cycles and 8 held need. At ss every second cycle is LATE with LEAD near 50, and at ff the settling run stopped with "timestep too small".

`signoff/pending` lists every open row with its reason and best figure. The loop model, the noise budget and the logic are described with their benches below; every jitter figure is an estimate from simulated sensitivities and device noise, with the reference noise excluded.

## Blocks

| block | transistors | budget | notes |
|---|---|---|---|
| tau | 400 | 320 | two registers (43 each), two auto-zeroed slicers (10 each), PFD 94, FSM 200 |
| tdc | 198 | 200 | two self-holding lines of 8 stages, input stage 8 |
| counter | 142 | 150 | 8-stage TSPC ripple counter, latched after CKR falls |
| dco | 110 | 120 | four pseudo-differential stages, 64 bands, 10-bit fine bank |
| refbuf | 30 | 40 | FREF buffer and two TSPC retiming flops |
| outbuf | 8 | 12 | driving the serializer load of 16 clock-input stages and 5 fF |

## Use

```
make loop CORNER=tt      # the closed loop in its two runs, logic co-simulated, prints its figures
make test                # the Python tests, then the whole sign-off run
```

`make bench BLOCK=dco CORNER=ff` runs one block's bench at one corner (dco, tdc, counter, refbuf, and tau from `benches/sweeps.toml`, which holds the benches that exceed the CPU budget of CI). `make model CORNER=ss` runs the loop model's bench and `make budget CORNER=tt` the noise budget, which also draws `doc/phase_noise.png`. The corners are tt, ss and ff.

The closed loop runs in the two-run form. The settling run keeps tau, tdc and refbuf on transistors with a behavioural oscillator and counter fitted to the dco bench at the corner, runs the sequencer's LEAD search and settles from a phase error of 12 TDC LSB until lock has held for 8 cycles. The transistor run then holds every block on transistors for ten reference cycles, started from the settling run's LEAD, FINE and integrator with a +4 LSB phase offset, and checks the count and the sign of the correction.

The project needs ngspice 45 with its XSPICE code models, Verilator, Icarus Verilog, Yosys, Python 3.11 with NumPy, Matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the specification's limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not yet met and parts not yet built.
