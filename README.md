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

Every figure below is from the schematic (hand-written SPICE on the kit's models, with estimated wire loads) or from the loop model, as its run says, at the corners of `signoff/nutap.limits.toml`. "CI run" is the sign-off run of `make test` on a clean clone of an earlier commit with the same dco. The model figures come from `signoff sim signoff/nutap.toml model --corner C` on the present circuits and logic, at ff on an earlier state of the logic that still used the first conversion after the tau's release. No block is drawn yet.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| dco.f_low_ghz | at most 3.0 | 1.363 | 0.748 | 2.572 | dco bench, CI run |
| dco.f_high_ghz | at least 5.0 | 8.052 | 5.586 | 11.32 | dco bench, CI run |
| dco.overlap_min_pct | at least 20 | 79.3 | 80.2 | 76.0 | dco bench, CI run |
| tau.error_pct | at most 0.8 | 16.2, open | not run | not run | tau bench at tt (`make bench BLOCK=tau`, outside CI), read from the waveforms of seeds 1, 3, 4 and 5, because the bench exits 1 on lost cycles at 3.0 GHz and seed 2 |
| tau.offset_pct | at most 3.0 | 5.6, open | not run | not run | same tau bench run |
| model.spur_dbc | at most -30 | open | open | -38.7 | model bench: at tt and ss the TAU sweep with LEAD at its preset flags too many cycles for an error table |
| model.jitter_ps | at most 5 | 2.91 | 4.57 | 1.81 | model bench, from the noise budget (estimate from simulated sensitivities and device noise) |
| model.bw_mhz | 6 to 10 | 8.66 | 8.01 | 7.84 | model bench (z-domain loop with the calibrated gains) |
| model.peaking_db | at most 1.5 | 0.64 | 0.67 | 0.68 | as bw_mhz |
| model.cold_lock_us | at most 3 | 1.98 | 2.40 | 2.73 | model bench |
| model.relock_us | at most 1 | none | 2.05 | none | model bench: at tt and ff the upward step at FCW 12.0 never relocked |
| loop.locked | 1 | 0 | not recorded | not recorded | loop bench at tt (`make loop`): the settling run locks at cycle 47 of 56 and holds, the transistor run counts right but its code does not fall (+3 to +4 LSB) |
| loop.power_mw | at most 32 | 0.79 | | | loop bench transistor run at tt (`make loop`), mean over its cycles after the first two |
| logic.failures | 0 | 0 | | | logic bench (Icarus) |
| logic.unknown_outputs | 0 | 0 | | | logic reset test (Icarus) |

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
| TAU first cycle after release against the steady ones: first firing, output (ps) | +14.2, +0.8 | -29.9, +1.4 | +12.3, -1.8 | release deck, `python3 -m nutap.tau_leaves release --corner C --lead 29` (ss 43, ff 3 at a 1 ps step), 4.0 GHz, phi 1/1024 |
| TAU lead-in window, LEAD codes without EARLY or LATE, at phi 1/1024 and 0.876 | 27 to 31, 13 to 21 | 42 to 44, 28 to 35 | 2 to 4, none | release deck with `--leads`, 4.0 GHz |
| jitter by source: ring, TAU input, TDC, DCO (ps rms, estimate) | 0.92, 2.74, 0.22, 0.16 | 1.48, 4.31, 0.22, 0.30 | 0.63, 1.68, 0.22, 0.08 | noise budget, `make budget` |

The DCO's tuning curves at tt are in `doc/dco_tuning.png`, the phase noise by source at tt (noise budget, an estimate from simulated sensitivities and device noise, reference excluded) in `doc/phase_noise.png`, and the settling and transistor runs of the loop at tt in `doc/loop_lock.png`.

In the settling run at tt the LEAD search is over by cycle 14, the code reaches mid-scale by cycle 10 and lock asserts at cycle 47. The transistor run's code stays near +4 LSB while the phase at the tau's pins falls by 1.8 LSB, because over those cycles the tau's output rises with phi by about as much, the cancellation error of `tau.error_pct` (`doc/failures/loop-transistor-code.rst`). The lead-in window of LEAD codes without EARLY or LATE is about 5 codes wide at tt and does not lie inside the LEAD range at every corner and phi (`doc/failures/tau-lead-in-corners.rst`), so the loop is not run to lock at ss and ff.

`signoff/pending` lists every open row with its reason and best figure. The loop model, the noise budget and the logic are described with their benches below; every jitter figure is an estimate from simulated sensitivities and device noise, with the reference noise excluded.

## Blocks

| block | transistors | budget | notes |
|---|---|---|---|
| tau | 400 | 320 | two registers (43 each), two auto-zeroed slicers (10 each), PFD 94, FSM 200 |
| tdc | 198 | 200 | two self-holding lines of 8 stages, input stage 8 |
| counter | 148 | 150 | 8-stage TSPC ripple counter, latched after CKR falls, bits 6 and 7 on a later strobe |
| dco | 110 | 120 | four pseudo-differential stages, 64 bands, 10-bit fine bank |
| refbuf | 30 | 40 | FREF buffer and two TSPC retiming flops |
| outbuf | 8 | 12 | driving the serializer load of 16 clock-input stages and 5 fF |

## Use

```
make loop CORNER=tt      # the closed loop in its two runs, logic co-simulated, prints its figures
make test                # the Python tests, then the whole sign-off run
```

`make bench BLOCK=dco CORNER=ff` runs one block's bench at one corner (dco, tdc, counter, refbuf, and tau from `benches/sweeps.toml`, which holds the benches that exceed the CPU budget of CI). `make model CORNER=ss` runs the loop model's bench and `make budget CORNER=tt` the noise budget, which also draws `doc/phase_noise.png`. The corners are tt, ss and ff.

The closed loop runs in the two-run form. The settling run keeps tau, tdc and refbuf on transistors with a behavioural oscillator and counter fitted to the dco bench at the corner, and settles from a phase error of 12 TDC LSB while the sequencer's LEAD search runs, until lock has held for 8 cycles. The search brackets the lowest LEAD base that goes EARLY in five readings, two cycles apart, and places the base four codes below it (register `LEAD_MARGIN`). The transistor run then holds every block on transistors for ten reference cycles, started from the settling run's LEAD base, FINE and integrator, with its phase accumulator at the phase of the first held cycle (parameter `PHASE_PRESET`) and a +4 LSB phase offset, and checks the count and the sign of the correction. The logic discards the first conversion after the tau's release.

The crossings (slow and cold, fast and hot at low supply, and fast transistors with slow passives) were run for dco, outbuf, tdc, counter and refbuf, outside CI. Their figures, the counter's mend and what stays open are in `doc/crossings.rst`.

The project needs ngspice 45 with its XSPICE code models, Verilator, Icarus Verilog, Yosys, Python 3.11 with NumPy, Matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the specification's limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not yet met and parts not yet built.
