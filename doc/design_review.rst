Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through the specification and the plan by reading only. A second reading of the plan added findings S1 to S5, the review of the first loop and of the revised plan added R14 to R23, and the review of the logic, model and corners added R24 to R42, of which the TAU's rows (R24 to R28, R38 and R39), R31 and R32 are below. Each finding below holds for the plan as it stood. The table gives the fix taken and the test or run that covers it, or "pending" where that run comes with a later part. Open parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - The TAU cycle overran the reference period at 3.0 GHz, and codes changing near DONE were latched half-changed (NC 146 against 3 near phi = 7/8), so one overrun made every later conversion stale.
     - high
     - Hand-over on FREF rising in the logic's ``handover`` module (see R18). An edge that finds the pre-discharge unfinished restarts the reset. Cycle recomputed at 3.43 ns worst.
     - pending: co-simulated TAU, TDC and logic at ff over 24 phi points at 5.0 GHz, FCW 19.25
   * - R2
     - The lead-in servo hunted, because the first slicer sweeps about 600 ps over phi against a 0.6 ns window.
     - high
     - LEAD is a servoed base plus feed-forward from NR and phi. EARLY cycles are invalid.
     - logic bench case ``early_forced``; pending: tau bench with the servo at 3.0 GHz, tt and ss
   * - R3
     - Registers sized at ff ran out of headroom at ss with passives at -20%, so both slicers fired together.
     - high
     - Registers sized per eq. 17 of the TAU paper at the jointly worst case (passives -20%, slowest reset, T_CKV = 340 ps).
     - row tau_error_low_rc
   * - R4
     - Slicer offset (about 42 ps sigma at tt) moved the lock point onto a CKV edge in 23% of draws.
     - high
     - Offset-cancelled slicers.
     - row tau_offset
   * - R5
     - The counter path fed only the integrator, whose loop has poles at 1 +- j sqrt(K), so a +2% step at FCW 20 was never captured.
     - high
     - The counter phase error feeds both filter paths and its frequency difference presets the integrator.
     - logic bench, +2% and -2% steps with a decaying envelope; pending: model relock at FCW 12.0 and 20.0 at every corner
   * - R6
     - With 8 counting cycles a step, the band search could end one band off at FCW 12.0.
     - medium
     - 32 cycles for the last two steps, the nearer of result and neighbour kept, BAND steps at a FINE rail in tracking.
     - logic bench case ``cold_start`` (FCW 12.0, band centre 0.2% above the target); pending: model cold start
   * - R7
     - The calibration step filled the TDC range at ff and the held phase wandered out of range, so L read low.
     - medium
     - Half-step bias, hold only for each step, re-centre between repeats, reads with RANGE dropped. The calibration starts once the 16-code mean is within 1 LSB of mid-scale, and its window reaches three times the default gains, because the model at ff reads 2.1 to 2.3.
     - logic bench cases ``calibration_tt``, ``calibration_ff`` and ``cal_fails``; model bench calibrations at tt, ss and ff (``doc/failures/logic-relock-limit-cycle.rst``)
   * - R8
     - 64 consecutive codes within +-2 LSB almost never occur at the budgeted noise, so lock took about 1 ms.
     - high
     - Lock on 32 valid cycles with RANGE clear and the 16-cycle mean within +-1 LSB. A cycle without a measurement (an isolated EARLY from the LEAD servo) holds the count instead of restarting it, and four in a row clear it.
     - logic bench lock case; model bench cold start and relock at tt, ss and ff with ring noise; pending: model cold start over ten seeds
   * - R9
     - alpha L = 0.2 and rho L = 0.01 gave 15.1 MHz with one cycle of latency.
     - high
     - alpha L = 0.14, rho L = 0.002.
     - logic bench count of cycles from a TDC step to FINE; pending: model bw_mhz and peaking_db
   * - R10
     - A fine range of 1.25 band steps could not hold a 2% step without a band change.
     - medium
     - Fine range at least 5% of f at every band and corner.
     - dco bench (dco.fine_range_pct_min); pending: model relock at 3.0 and 5.0 GHz
   * - R11
     - P/N launch skew of about 1.6 ps sigma was missing from the TAU budget and reached 1.3% at ss.
     - high
     - Shared or parallel-instance launch paths, skew under 0.8 ps, 0.2% in the budget.
     - row tau_error at ss over five seeds
   * - R12
     - Started with LEAD at zero, the amplify phase outlasted the transistor run.
     - medium
     - LEAD is a register with a preset. At cold start a binary search brackets the lowest code that goes EARLY and places the base a margin below it.
     - loop bench from the LEAD preset; pending: model cold start from LEAD = 0
   * - R13
     - A lost DONE stalled the TAU and lock stayed asserted on an open loop.
     - high
     - RSTN from the sequencer to tau and tdc, pulsed after two cycles without VALID. A missing VALID counts toward unlock.
     - logic bench case forcing VALID low after lock; pending: tau and tdc bench started in the convert state
   * - S1
     - An integer FCW change (16.0 to 17.0) keeps the TDC at mid-scale, so lock stayed asserted at the old frequency.
     - high
     - COUNT is compared with the accumulated FCW in every cycle. A difference beyond the sampling ambiguity clears lock and engages the counter path.
     - logic bench integer-step case
   * - S2
     - After a band search that leaves FINE 2% off centre, a further 2% step drives FINE to its rail, and reacquisition cannot change BAND.
     - high
     - BAND steps at a FINE rail during reacquisition too, and a large FCW change reruns the band search. Relock is measured from the worst FINE that the band search can leave.
     - logic bench cases ``rail_step`` and ``channel_change``; pending: model relock
   * - S3
     - A phase error under one CKV period but outside the TDC range gives a zero count error, so nothing pulls the phase back.
     - high
     - With RANGE set and a count error under one period, the saturated code is fed as a signed full-scale error.
     - logic bench sub-period case
   * - S4
     - One cycle of latency leaves about 200 ps from FREF to CKR for the whole loop filter at 5 GHz and the slow corner.
     - high
     - The filter prepares the FINE value for each of the 16 codes a cycle ahead, and the captured code selects one (see R21).
     - logic bench latency case; pending: flow setup slack
   * - S5
     - The spur model fed with the nominal TAU sweep omits mismatch, which can cost 8 dB.
     - medium
     - The spur model runs the error table of every mismatch seed at the corner and reports the worst.
     - pending: model spur
   * - R14
     - The whole loop held 2228 devices and ran at 26 s of one core per ns at tt, so the settling run needed about 100 minutes a corner and the tau bench 8 to 9 core-hours, and the tau rows never ran in CI.
     - high
     - Hand-over registers, parity and the TDC encoder moved into the logic. Device budgets per block (tau 320, tdc 200, counter 150), no kit cell in a loop or TAU deck, the serializer load as 16 clock-input stages and 5 fF, the logic's pin drivers as two hand-written inverters.
     - every bench prints its devices and CPU (``devices``, ``cpu_s``); the tau bench stays outside CI (``benches/sweeps.toml``) until it fits its 30 core-minutes
   * - R15
     - The untrimmed TAU error was 13.4% and its offset 16.5% at tt (seed 1, 3.0 GHz), because plain-inverter slicers put about 55 ps of offset at the input and LEAD was found on the nominal TAU at tt only.
     - high
     - Auto-zeroed slicers. LEAD found by the sequencer's own search at each corner and frequency.
     - rows tau_error and tau_offset, pending while the tau bench runs outside CI; slicer offset in the slicer development deck (``python3 -m nutap.tau_leaves slicer``)
   * - R16
     - A deselected unit's resistor node followed VC and added about 0.5 fF to C0, an error of the form NR(8 - NR) of about 0.9% of T_CKV at 4 GHz tt.
     - high
     - The units on one select line share one switch, each unit node carries a dummy gate to VC so that it loads VC alike whether selected or not, and a PMOS overlap returns the switch's turn-off charge. The residue is 0.11% at tt and 0.41% at ss with passives at -20% (register development deck, ``python3 -m nutap.tau_leaves register``).
     - register development deck at tt, ss and ff; tau bench per-segment errors, pending while the tau bench runs outside CI
   * - R17
     - The ten-cycle transistor run stopped with "timestep too small" at 2.1 ns at tt and 0.12 ns at ff, and counted 6 to 10 CKV edges a cycle where 16 are due, because the ring started from rest with the logic's drivers at zero.
     - high
     - The logic's reset values are the presets and are on its pins from time zero. The ring starts in its running state. Devices within the budget.
     - loop bench transistor run at tt, ss and ff (``count_errors``)
   * - R18
     - With every code changed just after FREF, LEAD and SELDLY of the running cycle took the next cycle's values, so at FCW 12.4375 the first firing swung by 630 ps against a 350 ps window, and at FCW 19.75 at ff SELDLY flipped just before FREF'. LATE was not handed over at all.
     - high
     - Launch times per signal in module ``handover``: NR and NC at FREF for the next cycle, LEAD at FREF for the running cycle, SELDLY from a CKR register, and T, RANGE, DONE, EARLY and LATE captured at the next FREF.
     - logic bench cases at FCW 12.4375 and 19.75; loop bench settling run at every corner
   * - R19
     - At 12.5 ms per device and ns the tau bench needed 44 core-minutes a corner and CI about 370 core-minutes, and the device budgets did not add up once drivers and loads were counted.
     - high
     - Mismatch seeds at 5.0 GHz only, the nominal TAU at 3.0 GHz, one LEAD search per corner and frequency, and budgets rebuilt from devices and simulated time, 300 core-minutes in all.
     - CPU printed per bench and corner
   * - R20
     - One LEAD preset served every corner, so the ss run fired about 4 ns late and the ff run went EARLY on every cycle, and a transistor run started at zero error could not show the sign of the correction.
     - high
     - The settling run starts with the sequencer's LEAD search, and the transistor run starts from its LEAD, FINE and integrator with a +4 LSB phase offset that the loop must bring down.
     - loop bench at tt, ss and ff (``locked``, ``code_start``, ``code_end``)
   * - R21
     - CKR follows FREF by one to two CKV periods, about 220 ps at 5.0 GHz, against about 370 ps of capture, encoder, gains, adders and setup at the slow library corner.
     - high
     - The filter prepares the FINE value for each of the 16 codes a cycle ahead, and the captured code selects one.
     - logic bench latency case; pending: flow setup slack at slow and fast
   * - R22
     - Points at phi_CT of 1/64 and 7/64 left NC[7] unswitched and read 75% of an error that grows across a segment.
     - medium
     - phi_CT of 1/1024 and 127/1024 in each coarse segment, NC from about 1 to 147.
     - tau bench (``benches/sweeps.toml``)
   * - R23
     - In the settling run at tt with LEAD at its preset, EARLY was set on every cycle from cycle 26, each taken as a full-scale error, so the integrator ramped and the loop never closed on the code.
     - high
     - An EARLY cycle is invalid. It steps the LEAD base down and never reaches the filter, also during the LEAD search, in which the loop already runs.
     - logic bench case with EARLY forced for 16 cycles; loop bench settling run at every corner
   * - R24
     - The TAU's error followed the units reused between pair 2 and pair 3 (2.96% of T_CKV at tt and 7.45% at ss in the nominal sweep at 4.0 GHz). A unit node floats after its pulse and refills from VC through R_U in 150 to 200 ps, while the next pair starts 110 to 190 ps later, so the two registers pay different shares.
     - high
     - Every unit node is tied to VC by a PMOS per select group while its switch is off, with its own break-before-make drive (R38). The register-pair deck (NR = 3 against NR = 4 after the TAU's three pulse pairs) reads within 0.02% of T_CKV at tt and ff and +0.15% at ss and 5.0 GHz, against +2 to +8.5% on the first-cut register.
     - register-pair deck, ``python3 -m nutap.tau_leaves pair`` at tt, ss and ff, 3.0 and 5.0 GHz, TAU spacing and 1.5 ns; pending: tau bench (rows tau_error and tau_error_low_rc)
   * - R25
     - The TAU's input noise was 8.9 ps rms a conversion, mostly kT/C on the slicers' 14 fF sampling nodes, with which the loop model lost lock and the calibration scattered.
     - high
     - Register capacitance raised eight times (about 1 pF on VC, R_U = 15.625k, tau_S kept at 2.0 ns) and slicer sampling nodes of about 1.7 pF (Cin 0.9 pF, Cref 0.54 pF) with a first stage sized to settle within the reset.
     - noise budget ``signoff sim benches/budget.toml tau_noise`` at tt, ss and ff (1.37, 2.24 and 0.89 ps, estimates); pending: the model's runs with the corner's TAU noise
   * - R26
     - The tau bench at a forced 2 ps step was neither converged (points moved by 0.43 to 0.52% of T_CKV at 2.5 ps) nor affordable (74 core-minutes at tt).
     - high
     - Tolerance-controlled steps (gear of second order, reltol 1e-4, vntol 1e-7, chgtol 1e-16, the step free up to 20 ps) with a switch for the run at a tenth of the tolerances; the half-step rerun is gone; the CKV falling-edge pulse fires only at the start and the snapshot; held-off bank switches removed.
     - short sweeps of the previous TAU at tt agree within 0.08% of T_CKV at a tenth of the tolerances, while at ss one point took one of two outcomes (``doc/failures/tau-ss-lost-cycle.rst``); pending: the bench's CPU on the present TAU (about 48 ms of one core per transistor and ns at tt) keeps it outside CI, and looser charge tolerances stop with timestep too small (``doc/failures/tau-bench-newton-stop.rst``)
   * - R27
     - The auto-zeroed slicers left 10.1 ps of offset at ss and 6.3 ps at ff, over 3% of T_CKV at 5.0 GHz.
     - high
     - Larger sampling capacitance, a low-threshold first stage of 384 fins a side, and a precharge that lets go only after a copy of the slicers' azb inverter has risen, so that both registers absorb the whole azb step (``doc/failures/tau-precharge-during-azb.rst``).
     - slicer deck with the FSM's own reset chain, ``python3 -m nutap.tau_leaves slicer``: 1.4, 13.1 and 2.1 ps at tt, ss and ff, worst of 8 seeds; pending: ss (row tau_offset)
   * - R28
     - The EARLY and LATE windows were passives that stretch by 1.44 at ss, so a cycle that cost the next reference cycle was not flagged LATE.
     - high
     - LATE is the inverse of the snapshot's arm at the capturing FREF edge, so it is set exactly when the next cycle is lost, at every corner and frequency. EARLY keeps an rc window from AMP, because the short output that it marks follows the amplify slope.
     - release decks over LEAD, ``python3 -m nutap.tau_leaves release --leads``, at tt, ss, ff and ss with passives at -20%, 3.0 and 5.0 GHz: LATE matched the loss of the next cycle in every cycle run
   * - R31
     - Two FCW writes ran the loop a whole integer off between them and reran the band search (relock 1.1 to 1.7 us across FCW 16.0).
     - high
     - Halves loaded whole, in either order.
     - row relock_channel; logic bench ``fcw_*`` cases
   * - R32
     - The calibration's reset step and expected reading held for a loop gain of 0.112 and the gains for 0.25, so reset values calibrated to 3.3 MHz.
     - high
     - CAL_STEP 19 and CAL_EXPECT 76, for 0.25.
     - model bench from the reset registers, rows calibration and bandwidth
   * - R38
     - A unit-node tie sharing the switch's gate conducts with the switch through every edge and draws a charge from VC that grows steeply with VC (about 16.6 aC an edge at 0.7 V), worth -2.85% of T_CKV of offset at tt.
     - high
     - The ties' gate is nand(SWD, z), where z is high once every switch gate is below threshold: the ties turn off one stage after SWD falls, two stages before the switches turn on, and on only after the switches are off. The charge-return PMOS is resized for the part of the charge that does not scale with VC.
     - charge deck, ``python3 -m nutap.tau_leaves charge``; register and register-pair decks at tt, ss and ff
   * - R39
     - Ten times the first cut's capacitance gives 3.1 ps at tt but 4.7 to 5.0 ps at ss, where tau_S/V_th is 1.5 times larger.
     - high
     - Sized at ss, and the estimate counts both registers from a register deck and every slicer stage (x, x2 through the first stage's gain, and the crossing).
     - noise budget at tt, ss and ff (2.21 ps at ss, estimate)
   * - M1
     - Cold start off the channel's FINE mid-code: at ff the counter path and the one-sided saturated TDC cycle, 5.6 to 6.6 us.
     - high
     - reference aligned to the count's cycle, slip mark, band tie upward (``doc/failures/logic-cold-start-pull-in.rst``)
     - row cold_lock_channels
   * - M2
     - The model's TAU flagged EARLY below the TDC's range and accepted code 15 above it; the transistor TAU flags EARLY above lock and reads 0 below, so the model bench's lock times rested on the wrong side.
     - high
     - flags fitted to the tau bench's phase sweep at each corner (``doc/failures/model-tau-flags-mirrored.rst``)
     - row tau_flags
   * - M3
     - EARLY marks a phase above the TDC's range; the logic ignored it, lowered LEAD and re-centred the count each pass: ff cold starts over 3 us.
     - high
     - EARLY after a high reading read as saturated; 8-cycle slip test
     - row cold_lock_variants
