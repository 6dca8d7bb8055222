Cold starts over 3 us on the TAU's own flags
============================================

What failed
-----------
On the model's TAU fitted to the TAU's phase sweep, the model bench's cold starts at ff took 3.02 us at
FCW 14.0 and 3.09 us at FCW 16.0, and the calibration of the start at FCW 19.0 did not finish. The fit puts
each flag threshold midway between two sweep points 15 ps apart. The same starts with one fitted number moved
to 3 ps inside either end of its gap (row cold_lock_variants) read, at ff, 3.79 us at FCW 14.0 and 3.33 us at
FCW 20.0 with EARLY from 18 ps; at tt they met (2.99 us worst, FCW 19.0 with EARLY from 33 ps), but with LATE
from 87 ps the 2% step up to FCW 20.0 took 1.07 us to relock. These are runs of the model bench's loop, outside
CI, on the block runs of ``signoff sim signoff/nutap.toml model`` of 5a201ce at tt and ff.

Cause
-----
Two parts of the acquisition after the band search were tuned on the earlier model TAU, whose EARLY lay below
the TDC's range:

* An EARLY cycle was never accepted and always stepped LEAD down, by 4 codes while acquiring. On the TAU's own
  flags EARLY marks a phase error above the range (from +37 ps at tt, LEAD 38, and +22 ps at ff, LEAD 18). While
  the phase slipped through that part of the period the loop had no reading, and the LEAD servo took each such
  cycle as its own, so at ff LEAD ran down to 0, where EARLY moves 135 ps further out and, at FCW 20.0, the
  model's conversion costs every other cycle.
* The counter path re-centred its reference after one cycle in range with the drift a period or more away and
  steady since the cycle before. A phase slipping through the range at a frequency error of a few per cent of a
  period a cycle passes that test, so the count error never reached two periods and the frequency was pulled
  by the saturated TDC codes alone, about half a FINE code a cycle, against up to a hundred codes after the
  band search (ff FCW 13.0: 1.1 us from 512 to 427).

Attempts
--------
1. An EARLY cycle while acquiring read as saturated high, and left LEAD alone. LATE cycles raised LEAD to 45 at
   tt, where EARLY then came at the lock point, the loop held the phase below lock and no longer stepped LEAD
   down: 5 of 17 tt starts and 6 ff starts found no lock.
2. As 1, but only while the last reading taken lay above the range (saturated high, or such an EARLY cycle);
   any other EARLY cycle stays invalid and steps LEAD down. Every tt start met 3 us on the fit and its 8
   variants (2.76 us worst), and ff FCW 13.0 took 3.22 us on the fit and FCW 20.0 3.33 us with EARLY from 18 ps.
3. As 2, and the counter path re-centres only after 8 cycles in range with the drift within half a period of
   its value at the first of them.

The slip rule of 3 alone met at tt and missed at ff (FCW 13.0 3.32 us on the fit).

Fix
---
Attempt 3. The sequencer marks the phase as above the TDC's range from a reading saturated high until a reading
in range or below it (``above``); an EARLY cycle while acquiring and so marked reads as code 15 with RANGE and
does not move LEAD (``early_above``). The counter path's slip test (``in_range_run``, ``run_drift``) takes 8
cycles in range. On the same block runs, the cold starts over FCW 12.0 to 20.0 then take at most 2.63 us at tt
and 2.56 us at ff on the fit and 2.77 and 2.71 us over the variants; relock takes at most 0.66 and 0.56 us on
the fit and 0.92 us over the variants; no calibration misses on the fit; bandwidth, peaking and spur 7.95 MHz,
0.68 dB and -38.5 dBc at tt (unchanged) and 8.15 MHz, 0.66 dB and -43.0 dBc at ff. At ss, where every converted
cycle is LATE and costs the next, the cold starts are unchanged (3.18 and 3.23 us worst). Two tt variants, with
LATE from 87 ps and with the lost cycle from 63 ps, leave 3 and 8 calibrations unfinished, as they did before.
The model bench of the clean-clone sign-off run of 267bec7 gave the same figures at tt, ss and ff, with
rows cold_lock_channels and cold_lock_variants at 2.63 and 2.77 us at tt and 2.56 and 2.71 us at ff.
