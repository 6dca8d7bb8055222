Model bench over its simulation budget
======================================

What failed
-----------

The plan gives the model bench 5 core-minutes a corner. In CI it used 736 s of CPU at tt, 790 s at ss and
1347 s at ff. A fault on a model row reruns the bench at all three corners, so the overrun counts twice.

.. list-table:: CPU in CI, s
   :header-rows: 1

   * - corner
     - block simulations
     - noise budget
     - real-number loop
     - whole bench
   * - tt
     - 631
     - 58
     - 48
     - 736
   * - ss
     - 691
     - 59
     - 41
     - 790
   * - ff
     - 1239
     - 68
     - 40
     - 1347

Cause
-----

The TAU error table is one transient of 16 reference cycles (68 ns) on 416 BSIM-CMG devices, the nominal TAU
with its drivers and the TDC's input stage. At a 2 ps maximum step it takes 37380 time points at tt, and at
ff, where the kit's models stop it at 2 ps, 71535 points at 1 ps. It is about 80% of the bench. The dco tuning
(13 short transients on 224 devices) and the TDC sweep (216 devices) take most of the rest, and the TDC sweep
runs at 1 ps at ff too. The noise budget's 16 ``.noise`` bias points take about 4 s in all, and its charge-kick
transient (110 devices) about 50 s.

Fix
---

Partial. The TDC sweep stops at +-119 ps, 15 conversions where it had 19. Its fitted LSB came out at 22.04 ps
at tt, 28.67 ps at ss and 15.55 ps at ff, against 21.68, 28.75 and 15.55 ps from the 19 points. With
``NUTAP_WORKERS=1`` the bench runs its blocks one after another rather than in two threads, and skips the TAU
sweep once the dco or the TDC has failed.

A longer TAU step did not hold. At 4 ps with trapezoidal integration the tt sweep stopped with "timestep too
small" at 65 ns of 68 ns. With second-order Gear it ran through in 20549 time points, but against the 2 ps
trapezoidal run its mean error moved by 1.2% of T_CKV, its per-point errors about that mean by up to 1.3%, and
the LATE flag of one cycle cleared, so the step stays at 2 ps (1 ps at ff). At tt a sweep at 1 ps agreed
with the 2 ps sweep within 0.18% of T_CKV at every point, with the same flags. A sweep that stops now and then
was rerun once at half the step, as in the tau bench, instead of failing the bench. Both reruns were later
removed: the sweep now takes the tau bench's tolerance-controlled steps, and a stopped run fails the bench.

After these changes the bench used 827 s of CPU at tt, of which 715 s in the block simulations, on a machine
loaded with other runs. The TAU sweep's cost follows its device count and its time points, so the overrun
remains until the TAU has fewer devices or a cheaper step is shown to hold.
