Model TAU flags on the wrong side of the phase error
====================================================

What failed
-----------
The model bench's cold starts and relocks met their limits on a model TAU whose EARLY and LATE came
from constants (a firing window of 100 to 450 ps after the lead-in, 60 ps of firing a LEAD code), not
from a TAU run. That model flagged EARLY only for a phase error below the TDC's low end, and took the
CKV edge before the lock one 31 ps early at 4.0 GHz, so above the lock point it accepted code 15 at
every error. No bench compared the model's flags with the circuit.

The transistor TAU does the opposite. The tau bench's phase sweep (``phase_deck`` in
``nutap/benches/tau.py``: nominal TAU at phi 0, LEAD at the corner's preset, FREF moved from its lock
phase, schematic, 4.0 GHz; run by the model bench at each corner) reads:

- tt, LEAD 38: codes 12 at the lock phase, 0 with RANGE and no flag at -30 and -45 ps, 15 with RANGE
  and no flag at +15 and +30 ps, EARLY at +45 and +60 ps, EARLY and LATE with the next cycle lost at
  +90 ps and at -60 and -90 ps, where the reference has passed a CKV edge;
- ff, LEAD 18: code 11 at the lock phase, 0 with RANGE and no flag at -30 and -45 ps, EARLY from
  +30 ps and at -60 and -90 ps, no cycle lost;
- ss, LEAD 60: every converted cycle LATE, and each costs the next (the shifted cycles between them
  were all lost).

Cause
-----
The model's flags came from its firing-time arithmetic, which was never fitted to a TAU run and fires
the negative side first. In the circuit the flags fall on the positive side and past the CKV edge; which
slicer fires when was not probed, the sweep shows only where the flags fall. The snapshot also waits 14
to 29 ps longer than T/2 after FREF before it takes a CKV falling edge (the sweep's wrap lies between
-45 and -60 ps), so the TDC reads below lock further than the model's -31 ps.

Fix
---
The model's TAU now takes its flags from a fit to the phase sweep (``flag_fit`` in
``nutap/model_blocks.py``, ``FLAG_FILE`` of ``model/tau.sv``): thresholds on the phase error for
EARLY, LATE and the lost next cycle on each side of lock, moved by LEAD's firing step (60 ps at the
output a code), the snapshot delay from where the reference passes a CKV edge, and the lock-phase offset
and gain of the output. The model bench runs the model's TAU through the same sweep
(``model/tau_phase_bench.sv``) and counts the shifts where the two differ (row tau_flags). At the lock
phase the fit's LEAD window is 28 to 43 at tt and 0 to 21 at ff, against 26 to 42 and 0 to 20 in the
release decks. The model bench's cold starts now run at every half channel from 12.0 to 20.0 as well.

The logic was not changed. On the fitted model, in the model bench of the clean-clone sign-off run of 35fbbe0, the
logic as it stands meets 3 us at every cold start at tt (2.71 us worst) and 1 us at every relock step at
tt, ss and ff; at ff FCW 14.0 and 16.0 take 3.02 and 3.09 us and the calibration of the start at FCW
19.0 does not finish, and at ss, where the fitted TAU converts every other cycle, the loop locks at half
rate and misses 3 us at FCW 14.0 to 16.0. The ff misses and the calibration were mended in the logic later
(``doc/failures/logic-acquisition-tau-flags.rst``); the ss misses stay open in ``signoff/pending``.

The relock at tt is marginal: on a flag fit from a phase sweep run outside the bench, whose gain differed
in the sixth digit (8.31604 against 8.31605), the same bench's 2% step down to FCW 12.0 did not relock
within its 1250 cycles and the step up to 20.0 took 1.02 us, while a copy of that step-down case run
alone relocked in about 0.5 us. The cause was not traced.
