Acquisition slowed once EARLY cycles became invalid
===================================================

What failed
-----------

With EARLY cycles made invalid, so that they reach neither the loop filter nor the counter path's error,
``frequency_step_down`` found no relock within 1250 cycles and its phase error envelope grew six times after
its peak. ``frequency_step_up`` relocked, but its envelope grew twice.

Cause
-----

* Beyond about 22 ps of CKV delay at the TAU input the N slicer of the model fires in the lead-in, so on the
  CKV-late side everything outside the TDC range reads EARLY. The servo moved the base by one code every
  third cycle and needed tens of cycles to bring the window over the phase error. In that time the loop had
  no error on that side at all.
* After a frequency step the TDC often settled on a lock point one CKV period away from the counter
  reference. Each time RANGE was set the counter path took over with a drift of 0.5 to 1.5 periods and moved
  FINE by up to 60 codes, against the TDC.

Fix
---

* While acquiring, the servo steps the base down by 8 codes on EARLY and up by 2 on LATE. A LATE cycle still
  converts, so it loses nothing. In lock the servo keeps its step of one code.
* The counter reference is re-centred when the TDC converts in range with the count a period or more away
  and the drift steady since the previous in-range cycle. A frequency error moves the drift every cycle, so an
  integer FCW step, which the TDC cannot see, still reaches the count error.

With the 4-code servo alone ``frequency_step_down`` relocked in 3.336 us and ``frequency_step_up`` still
failed. With both changes all twelve cases pass, with relock in 1.372 us (+2%), 1.340 us (-2%) and 2.320 us
(FCW 16.0 to 17.0). With EARLY taken as a full-scale error these were 1.008 us, 0.472 us and 1.236 us.
