Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through the specification and the plan by reading only. A second reading of the plan added findings S1 to S5. Each finding below holds for the plan as it stood. The table gives the fix taken and the test or run that covers it, or "pending" where that run comes with a later part. Open parts stand in ``signoff/pending``.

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
     - Hand-over on FREF rising: shadow code register in the TAU, output register with VALID and parity in the TDC. An edge that finds the pre-discharge unfinished restarts the reset. Cycle recomputed at 3.43 ns worst.
     - pending: co-simulated TAU, TDC and logic at ff over 24 phi points at 5.0 GHz, FCW 19.25
   * - R2
     - The lead-in servo hunted, because the first slicer sweeps about 600 ps over phi against a 0.6 ns window.
     - high
     - LEAD is a servoed base plus feed-forward from NR and phi. EARLY cycles are invalid.
     - pending: tau bench with the servo over 24 phi points at 3.0 GHz, tt and ss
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
     - pending: band search
   * - R7
     - The calibration step filled the TDC range at ff and the held phase wandered out of range, so L read low.
     - medium
     - Half-step bias, hold only for each step, re-centre between repeats, reads with RANGE dropped.
     - pending: loop-gain calibration
   * - R8
     - 64 consecutive codes within +-2 LSB almost never occur at the budgeted noise, so lock took about 1 ms.
     - high
     - Lock on 64 valid cycles with RANGE clear and the 16-cycle mean within +-1 LSB.
     - logic bench lock case; pending: model cold start over ten seeds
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
     - LEAD is a register with a preset, found by a binary search at cold start.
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
     - pending: band search and model relock
   * - S3
     - A phase error under one CKV period but outside the TDC range gives a zero count error, so nothing pulls the phase back.
     - high
     - With RANGE set and a count error under one period, the saturated code is fed as a signed full-scale error.
     - logic bench sub-period case
   * - S4
     - One cycle of latency leaves about 200 ps from FREF to CKR for the whole loop filter at 5 GHz and the slow corner.
     - high
     - pending: D registered at CKR and FINE one CKR later, gains retuned for two cycles of latency, D constrained from the minimum FREF-to-CKR delay.
     - pending: logic flow
   * - S5
     - The spur model fed with the nominal TAU sweep omits mismatch, which can cost 8 dB.
     - medium
     - The spur model runs the error table of every mismatch seed at the corner and reports the worst.
     - pending: model spur
