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

The codes for the TAU and its results cross in the logic's `handover` register bank on FREF rising edges: NR and NC are launched for the next cycle, LEAD for the running one, SELDLY comes from a CKR register, and T, RANGE, DONE, EARLY and LATE are captured at the next edge. The thermometer-to-binary encoder is in the logic too, so the transistor netlists hold only what must be analog. CKR clocks the logic and strobes the counter's latches, and the counter's figures hold with CKR loaded by the logic's clock pins, about 60 flop clock inputs, the load that the refbuf's CKR driver is sized for; with CKR on its wire load alone the counter miscounts (`doc/failures/counter-ckr-wire-load.rst`).

## Results

Every figure below is from the schematic (hand-written SPICE on the kit's models, with estimated wire loads) or from the loop model, as its run says, at the corners of `signoff/nutap.limits.toml`. "CI run" is the sign-off run of `make test` on a clean clone of commit 267bec7 (SIGNOFF OPEN, 87 minutes, every fault caught). "Model run" is the model bench of that run (`signoff sim signoff/nutap.toml model --corner C` runs it alone), and "loop run" is its loop bench (`make loop` at tt). No block is drawn.

At ss no LEAD gives a clean TAU conversion at 4.0 GHz on the present TAU (block figures below, `signoff/pending`, key tau_cycle), so the model bench's nominal TAU sweep there gives no error table, and its phase sweep reads every converted cycle LATE with the next one lost. The loop model runs there without the TAU's cancellation error, on flags fitted to that sweep, and locks at half the update rate. The model's ss entries are therefore shown as "fails, no TAU table" with the figure that run gave (`signoff/pending`, key model_ideal_tau), although the sign-off run passes some of them.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| dco.f_low_ghz | at most 3.0 | 1.363 | 0.748 | 2.572 | dco bench, CI run |
| dco.f_high_ghz | at least 5.0 | 8.052 | 5.586 | 11.32 | dco bench, CI run |
| dco.overlap_min_pct | at least 20 | 79.3 | 80.2 | 76.0 | dco bench, CI run |
| tau.error_pct | at most 0.8 | 3.07 | open | open | tau bench at tt (`make bench BLOCK=tau`, outside CI for its CPU) on the TAU before the precharge change, five seeds at 5.0 GHz over their points without a flag; the run failed on flagged points and on the 3.0 GHz search (`doc/failures/tau-bench-mismatch-tt.rst`). Without mismatch the nominal 16-point sweep at 4.0 GHz reads 1.14% at tt with every point converting (LEAD 38) and 0.67% at ff over 10 points (LEAD 18) (`python3 -m nutap.tau_leaves sweep`) |
| tau.offset_pct | at most 3.0 | 5.80 | open | open | as tau.error_pct; the nominal sweep at tt reads +2.56%, without mismatch; the slicers' own offsets are in the block figures |
| model.spur_dbc | at most -30 | -38.5 | no value | -43.0 | CI run (model); tt takes its error table from the nominal sweep with LEAD 38 (all 16 points), ff from 10 points with LEAD 18 (the 127/1024 points of the three upper segments LATE); at ss (60) all 16 points went EARLY or LATE, so no table and no spur |
| model.jitter_ps | at most 5 | 1.05 | fails, no TAU table (1.67) | 0.71 | CI run, from the noise budget (estimate from simulated sensitivities and device noise) with the TAU's input noise; at ss it assumes a loop updated every cycle, which the TAU does not give |
| model.bw_mhz | 6 to 10 | 7.95 | fails, no TAU table (8.13) | 8.15 | CI run (z-domain loop with the gains that the channel's calibration set and the TAU's gain from its phase sweep) |
| model.peaking_db | at most 1.5 | 0.68 | fails, no TAU table (0.67) | 0.66 | as bw_mhz |
| model.cold_lock_us | at most 3 | 2.30 | fails, no TAU table (3.18) | 2.66 | CI run, the channel and the four starts of the relock steps, FINE centred on FCW 12.0 and 20.0, on the model's TAU with its flags fitted to the TAU's phase sweep (model.tau_flag_misfits) |
| model.cold_lock_channels_us | at most 3 | 2.63 | fails, no TAU table (3.23) | 2.56 | CI run, starts at every half FCW from 12 to 20, 12.125, 12.75, 16.75 and 3/1024 inside each end, with the bands where the dco's period steps put them |
| model.cold_lock_variants_us | at most 3 | 2.77 | no value | 2.71 | CI run, the starts of cold_lock_channels on every flag fit that the phase sweep allows: each fitted threshold and the wrap moved to 3 ps inside either end of its gap between sweep points (8 fits at tt, 4 at ff; at ss every flag holds at the lock phase, so none). Their relocks take at most 0.92 and 0.65 us |
| model.relock_us | at most 1 | 0.66 | fails, no TAU table (0.77) | 0.56 | CI run, worst of +2% and -2% at FCW 12.0 and 20.0 |
| model.relock_channel_us | at most 1 | 0.27 | fails, no TAU table (0.60) | 0.49 | CI run, worst of +2% and -2% from channel 16 + 3/1024, written through the register bus fraction first, the step down crossing FCW 16.0 |
| model.cal_misses | at most 0 | 0 | fails, no TAU table (0) | 0 | CI run, cold starts whose calibration did not finish in use; the logic runs from its reset registers (ALPHA 2294, RHO 524, CAL_STEP 19, CAL_EXPECT 76), and the 29 calibrations set 0.80 to 1.39, 0.63 to 1.01 and 1.37 to 2.41 times the default gains |
| model.tau_flag_misfits | at most 0 | 0 | 1 | 0 | CI run: shifts of the TAU's phase sweep (phi 0, LEAD 38, 60 and 18, FREF -90 to +90 ps from its lock phase, schematic) where the model's TAU, fitted to it, reads other flags, another lost cycle or a code more than one off; at ss the first cycle after the release reads EARLY with LATE and the fit gives LATE alone |
| loop.locked | 1 | 0 | no value | 0 | CI run (schematic). At tt the settling run ran its 56 cycles without lock and the transistor run's code fell from +4 to +2 LSB over its four valid cycles; at ff the settling run locked at cycle 48 and the transistor run's code fell from +5 to +4 LSB. At ss (LEAD 63) it did not lock, the transistor run missed one count and had no valid cycle, and the bench failed its step agreement |
| loop.power_mw | at most 32 | 2.21 | | | CI run (transistor run, schematic) |
| loop.step_error_pct | at most 20 | 26.3 | no value | 13.3 | CI run; at tt from a settling run that did not lock, and at ss the bench stopped before the figure |
| logic.failures | 0 | 0 | | | logic bench (Icarus) |
| logic.unknown_outputs | 0 | 0 | | | logic reset test (Icarus) |
| flow.setup_slack_ns | at least 0 | -4.32 | | | `make flow` after clock tree synthesis, slow corner with the 5% derate; the flow has not finished its routing |
| flow.hold_slack_ns | at least 0 | +0.012 | | | same run, fast corner |

Block figures without a row of their own:

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| DCO fine LSB (% of f) | 0.0160 | 0.0300 | 0.0076 | dco bench, CI run |
| DCO smallest fine range (% of f) | 5.90 | 6.46 | 5.12 | dco bench, CI run |
| DCO power at 4 GHz (mW) | 0.664 | 0.391 | 1.140 | dco bench, CI run |
| TDC LSB at its input (ps) | 21.5 | 29.0 | 16.2 | tdc bench, `make bench BLOCK=tdc` (sign-off skips it, as no row uses it) |
| TDC largest DNL (LSB) | 0.28 | 0.14 | 0.21 | tdc bench |
| TDC DONE after the later CMP edge (ps) | 77 | 109 | 56 | tdc bench |
| counter errors at 3, 5 and 8 GHz | 0 | 0 | 0 | counter bench, with CKR loaded by the logic's clock pins (60 flop clock inputs and 5.3 fF), the load that the refbuf's CKR driver is sized for. With CKR on its wire load alone the counter miscounts: the same decks at 4.5 GHz read one count 8 low and one unstable, and at 5.1 GHz one unstable, at tt, ss and ff (`doc/failures/counter-ckr-wire-load.rst`, outside CI) |
| refbuf FREF delay (ps) | 22.9 | 27.6 | 18.9 | refbuf bench |
| TAU register pair, NR = 3 against NR = 4 after the three pulse pairs, error at the TAU's spacing and at 1.5 ns (% of T_CKV), 3.0 GHz | -0.011, -0.008 | -0.015, -0.018 | -0.010, -0.010 | register-pair deck, `python3 -m nutap.tau_leaves pair --corner tt,ss,ff --frequency 3.0,5.0` |
| same, 5.0 GHz | +0.020, -0.013 | +0.195, -0.032 | -0.002, -0.007 | same run |
| TAU charge drawn from VC per switch edge at VC = VDD, eight units, turn-on and turn-off (fC) | 20.6, 16.0 | 18.4, 13.0 | 22.6, 19.2 | charge deck, `python3 -m nutap.tau_leaves charge`; the turn-on part not proportional to VC is -49, -12 and -114 aC a unit, so no crowbar flows through the ties |
| TAU register time constant at RT = 8 (ns) | 2.00 | not run | 1.30 | register deck, `python3 -m nutap.tau_leaves register` |
| TAU bank weights against the encoder's C0/C_U = 1024, worst bit (% of T_CKV at 5.0 GHz) | 0.04 | 0.26 | 0.22 | bank deck, `python3 -m nutap.tau_leaves bank`, after the fit at all three corners |
| TAU slicer offset at the input, worst of 8 seeds (ps) | 1.4 | 13.1 | 2.1 | slicer deck with the FSM's own reset chain, `python3 -m nutap.tau_leaves slicer --corner C --seeds 8` (`doc/failures/tau-precharge-during-azb.rst`) |
| TAU input noise a conversion (ps rms, estimate) | 1.35 | 2.21 | 0.87 | noise budget's TAU decks, `signoff sim benches/budget.toml tau_noise --corner C`; the parts, read before the precharge change at 1.37, 2.24 and 0.89: registers 0.64, 1.02, 0.39; slicers' sampling nodes 0.96, 1.44, 0.63; second stages 0.46, 0.88, 0.34; crossing 0.57, 1.07, 0.36 |
| TAU lead-in window, LEAD codes without EARLY or LATE, at phi 1/1024 and 4.0 GHz | 26 to 42 | none (57 and 59 LATE, 61 to 63 EARLY) | 0 to 20 | release decks with `--leads`, present TAU; LATE matched the loss of the next cycle in every cycle run. The presets are 38, 60 and 18: the nominal 16-point sweep at 4.0 GHz (`python3 -m nutap.tau_leaves sweep --corner C --base L`) converts every point at tt (1.14%, offset +2.56%) and 10 of 16 at ff (0.67%, the 127/1024 points of the three upper segments LATE) |

The DCO's tuning curves of the lowest, middle and highest bands at tt, ss and ff, at the specification's wire load and at twice it, are in `doc/dco_tuning.png` (dco bench runs of `make wires2x`), the phase noise by source at tt (noise budget, an estimate from simulated sensitivities and device noise, reference excluded) in `doc/phase_noise.png`, and the settling and transistor runs of the loop at tt in `doc/loop_lock.png`. The last two were drawn on the first-cut TAU (noise budget at commit 7c91e8f, loop bench at commit 0e5b6ec), not on the present one.

The TAU's registers tie every unit node to VC through a PMOS per select group while its switch is off, so every pulse starts from VC in both registers. The ties' gate is nand(SWD, z), where z is high once every switch gate of the register is below threshold, so a tie turns off before its switch turns on and on only after the switch is off. Registers and slicers are scaled for the noise, with about 1 pF on VC, R_U of 15.625 kOhm and slicer sampling nodes of about 1.7 pF. LATE is the inverse of the snapshot's arm at the capturing FREF edge, so it is set exactly when the next reference cycle is lost, and EARLY keeps its rc window after the lead-in. The CKV falling-edge pulse fires only at the start and the snapshot. The register-pair deck shows no unit-node tails, and the estimated input noise is within 2.5 ps at every corner. The slicer offset misses 3% of T_CKV within the present reset, the registers start the cycle 0.15 to 0.2 V above VDD, and at ss no LEAD converts cleanly at 4.0 GHz (`signoff/pending`, key tau_cycle).

For relock the logic's acquisition (`doc/failures/logic-relock-limit-cycle.rst`) doubles the saturated TDC error after four saturated cycles, runs the TDC path at twice the bandwidth once the counter path has pulled, lets a saturated TDC win over a counter drift of the other sign, steps the LEAD servo gently while pulling, and has the calibration wait for a centred code and accept up to three times the default gains.

After the band search FINE may have to pull up to half a band step (`doc/failures/logic-cold-start-pull-in.rst`). The counter path's reference takes the edge fraction of the count's own cycle, since COUNT settles after CKR and the logic reads the one latched at the edge before. Near the lock point a saturated TDC code lies on the side of the phase error: in the TAU's phase sweep (model run) code 0 with RANGE reads down to -45 ps and code 15 up to +30 ps at tt and +15 ps at ff, at 4.0 GHz. Further above, and behind the lock point once the reference passes a CKV edge (between -45 and -60 ps), the TAU flags EARLY. While acquiring, the sequencer marks the phase as above the TDC's range from a reading saturated high until one in range or below it; an EARLY cycle so marked reads as code 15 with RANGE and leaves LEAD where it is, and any other EARLY cycle is not accepted and steps LEAD down. A phase that slips down past the CKV edge therefore next reads saturated high from the cell below: after the drift falls by a period and a half from its highest since the TDC last read in range, a code saturated high is taken as saturated low until it reads in range again. The counter path re-centres its reference on a slip only after 8 cycles in range with the drift within half a period of its value at the first of them, so a phase that passes through the range while the frequency is off leaves the count error to build up and pull the frequency (`doc/failures/logic-acquisition-tau-flags.rst`). The model bench runs the cold starts again on every flag fit that the phase sweep allows, each fitted threshold and the wrap moved to 3 ps inside either end of its gap between sweep points (row cold_lock_variants). On equal readings the band search takes the faster band, which the loop pulls in sooner.

`signoff/pending` lists every open row with its reason and best figure. The loop model, the noise budget and the logic are described with their benches below; every jitter figure is an estimate from simulated sensitivities and device noise, with the reference noise excluded.

## Blocks

| block | transistors | budget | notes |
|---|---|---|---|
| tau | 440 | 440 | two registers (63 each) with unit-node ties and their break-before-make drive, two auto-zeroed slicers (10 each), PFD 87, FSM 207 with the level detector that ends the coarse lead-in |
| tdc | 198 | 200 | two self-holding lines of 8 stages, input stage 8 |
| counter | 148 | 150 | 8-stage TSPC ripple counter, latched after CKR falls, bits 6 and 7 on a later strobe; counts right with CKR loaded by the logic's 60 clock pins, and miscounts with CKR on its wire load alone |
| dco | 110 | 120 | four pseudo-differential stages, 64 bands, 10-bit fine bank |
| refbuf | 30 | 40 | FREF buffer and two TSPC retiming flops |
| outbuf | 8 | 12 | driving the serializer load of 16 clock-input stages and 5 fF |

## Layout and doubled wire loads

No analog block is drawn. The kit's analog views are predictive, and an extracted ring runs at 0.45 to 0.8 of its bare schematic, so every local net carries an estimated wire load (`wire_cap`, 0.15 fF) and `make wires2x` stands in for a drawn block by doubling it. It runs the dco, loop, model and tau benches at tt, ss and ff at both loads, through the corner parameter alone, and prints every row with its margin at both (`doc/wires2x.md`; `BENCHES="dco loop model"` leaves out the tau bench). It runs outside CI. Its recorded run is partial and predates the present TAU and the logic's relock acquisition (see `doc/wires2x.md`), and in what ran no row met at 1x failed at 2x. The smallest margin is the highest band at ss, 5.253 GHz at 2x against 5.586 GHz at 1x. Because nothing is drawn, no layout fault exists, and the faults of the specification stand as two in circuits and one in the logic.

## Use

```
make loop CORNER=tt      # the closed loop in its two runs, logic co-simulated, prints its figures
make test                # the Python tests, then the whole sign-off run
```

`make bench BLOCK=dco CORNER=ff` runs one block's bench at one corner (dco, tdc, counter, refbuf, and tau from `benches/sweeps.toml`, which holds the benches that exceed the CPU budget of CI). `make model CORNER=ss` runs the loop model's bench and `make budget CORNER=tt` the noise budget, which also draws `doc/phase_noise.png`. The corners are tt, ss and ff. `make datasheet` writes `doc/datasheet.md` from the newest sign-off record in `doc/records/`, the limits, the pending list and the sources of the ports and registers, and `make datasheet-record RUN_NAME=...` records a finished sign-off run there.

The closed loop runs in the two-run form. The settling run keeps tau, tdc and refbuf on transistors with a behavioural oscillator and counter fitted to the dco bench at the corner, and settles from a phase error of 12 TDC LSB while the sequencer's LEAD search runs, until lock has held for 8 cycles. The search brackets the lowest LEAD base that goes EARLY in five readings, two cycles apart, and places the base four codes below it (register `LEAD_MARGIN`). The transistor run then holds every block on transistors for ten reference cycles, started from the settling run's LEAD base, FINE and integrator, with its phase accumulator at the phase of the first held cycle (parameter `PHASE_PRESET`) and a +4 LSB phase offset, and checks the count and the sign of the correction. The logic discards the first conversion after the tau's release.

The crossings (slow and cold, fast and hot at low supply, and fast transistors with slow passives) were run for dco, outbuf, tdc, counter and refbuf, outside CI. Their figures, the counter's mend and what stays open are in `doc/crossings.rst`.

The project needs ngspice 45 with its XSPICE code models, Verilator, Icarus Verilog, Yosys, Python 3.11 with NumPy, Matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the specification's limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not yet met and parts not yet built.
