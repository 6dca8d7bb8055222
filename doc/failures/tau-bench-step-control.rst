Tau decks under tolerance-controlled steps
==========================================

What failed
-----------
The tau decks were moved from a forced 2 ps maximum step to steps set by the tolerances
(reltol 1e-4, vntol 1e-7, abstol 1e-12, maximum step 20 ps). With chgtol at 1e-14 or
1e-15 a short sweep (4 phi points, nominal TAU of 392 transistors, schematic) stopped with
"timestep too small" at tt and 5.0 GHz:

+-----------------------------------------+-------------------------------------------------------+
| method and charge tolerance             | result                                                |
+=========================================+=======================================================+
| trap, chgtol 1e-14                      | stopped at 0.85 ns, singular matrix at                |
|                                         | ``xtau.xfsm.l2_u1`` before it                         |
+-----------------------------------------+-------------------------------------------------------+
| trap, chgtol 1e-14, rshunt 1e12         | stopped at 0.85 ns                                    |
+-----------------------------------------+-------------------------------------------------------+
| trap, chgtol 1e-15                      | stopped at 8.55 ns, as CMP_P crosses VDD/2            |
+-----------------------------------------+-------------------------------------------------------+
| trap, chgtol 1e-15, itl4 100            | stopped at 8.55 ns                                    |
+-----------------------------------------+-------------------------------------------------------+
| trap, chgtol 1e-15, DONE's bridge with  | stopped at 8.55 ns                                    |
| thresholds at 0.45 and 0.55 VDD         |                                                       |
+-----------------------------------------+-------------------------------------------------------+
| gear of second order, chgtol 1e-15      | stopped at 4.83 ns                                    |
+-----------------------------------------+-------------------------------------------------------+

Each stop reports a step of 2.5e-23 s, an eighth of the smallest step (1e-11 of the maximum), so
Newton failed again after the step had been cut to its floor.

With chgtol at 1e-16 every short sweep ran through with trap. The tau bench at tt
(``signoff sim signoff/nutap.toml tau --corner tt``, schematic, with the larger slicers) then stopped
in its 3.0 GHz sweep at 25.9 ns, after a singular matrix at ``xtau.sel3``. The same deck stopped at
23.9 ns with the default sparse solver in place of KLU, and ran through all 67.7 ns with gear of
second order.

The cost per device and simulated nanosecond did not fall below that of the forced 2 ps step
(21 ms). With trap it was:

+-----------------+-------------------------------------------+-------------------------------------------+
| corner, GHz     | ms per TAU transistor and ns, tolerances  | ms per TAU transistor and ns, a tenth of  |
|                 | as set                                    | the tolerances                            |
+=================+===========================================+===========================================+
| tt, 5.0         | 23.2                                      | 75.6                                      |
+-----------------+-------------------------------------------+-------------------------------------------+
| tt, 3.0         | 20.1                                      | 64.3                                      |
+-----------------+-------------------------------------------+-------------------------------------------+
| ss, 5.0         | 19.7                                      | 54.6                                      |
+-----------------+-------------------------------------------+-------------------------------------------+
| ss, 3.0         | 13.9 (one cycle did not convert)          | 48.5                                      |
+-----------------+-------------------------------------------+-------------------------------------------+
| ff, 5.0         | 24.6                                      |                                           |
+-----------------+-------------------------------------------+-------------------------------------------+

Gear of second order took 33.0 ms at tt and 5.0 GHz and 32.2 ms at 3.0 GHz, 1.4 and 1.6 times trap,
and 109 and 90 ms at a tenth of the tolerances.

Cause
-----
The stops were not traced to a node. They follow the charge tolerance, and neither the iteration
limit, a shunt on every node nor DONE's bridge moves them, which points to a point accepted under
the looser charge tolerance from which Newton cannot continue at any step.

The cost is set by the PFD. While the TAU waits for FREF, its set and reset pulses (``pulse_r``,
``setp``, ``setn``, ``qp``, ``qn`` and ``swd_n`` in ``tau_pfd``) switch in every CKV period, so the
step stays near 1.9 ps while CKV is high and reaches 5 to 15 ps only while CKV is low (tt, 3.0 GHz,
1.8 to 3.3 ns). A sweep takes 450 to 520 time points a nanosecond before its first FREF edge.

Fix
---
The decks use gear of second order with chgtol at 1e-16. ``NUTAP_TAU_TOLERANCE_SCALE=0.1`` runs the
tau bench, and the model bench's TAU sweep, at a tenth of every tolerance. In the short sweeps at tt
(phi = 1/1024, 0.374, 0.626 and 0.999, LEAD 33) the run at a tenth of the tolerances moved no point
by more than 0.078% of T_CKV at 5.0 GHz and 0.077% at 3.0 GHz. At ss the comparison was made with trap
only (tau-ss-lost-cycle). The cost falls only with a PFD that is quiet outside its pulses.
