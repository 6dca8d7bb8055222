Timestep too small under a looser step control
==============================================

What failed
-----------
The tau bench costs about 23 s of analysis per simulated ns at tt and 5.0 GHz, and its charge tolerance
was the obvious lever: at 1e-14 or 1e-15 a sweep takes 2 to 3.4 times fewer points. Every looser setting
stopped with "timestep too small" at a step of 2.5e-23 s. The runs were short sweep decks
(``sweep_deck`` at tt and 5.0 GHz, the first two phi points, LEAD base 34, nominal TAU of 438
transistors, schematic, 11.75 ns), with gear of second order, reltol 1e-4, vntol 1e-7 and abstol 1e-12:

+--------------------------------------+-----------+-----------+------------+------------------------+
| chgtol, trtol                        | accepted  | rejected  | iterations | result                 |
+======================================+===========+===========+============+========================+
| 1e-16, 7 (the bench)                 | 10538     | 3872      | 48692      | ran, 274 s             |
+--------------------------------------+-----------+-----------+------------+------------------------+
| 1e-16, 10                            | 9315      | 3551      | 44180      | ran, 230 s             |
+--------------------------------------+-----------+-----------+------------+------------------------+
| 1e-16, 14                            | 3209      | 1210      | 15464      | stopped at 4.74 ns     |
+--------------------------------------+-----------+-----------+------------+------------------------+
| 1e-15, 7                             | 3309      | 1145      | 16806      | stopped at 7.55 ns     |
+--------------------------------------+-----------+-----------+------------+------------------------+
| 1e-14, 7                             | 258       | 56        | 2623       | stopped at 1.24 ns     |
+--------------------------------------+-----------+-----------+------------+------------------------+

The same deck without the TAU (sources, drivers and the TDC's input stage) stopped at 9.54 ns with chgtol
at 1e-14, and the FREF driver alone (its PWL source, 50 ohm and the two inverters) stopped at 3.53 ns, 30 ps
into a FREF edge. Neither gmin, rshunt, cshunt from 1e-19 to 1e-17 F, pivtol, the solver nor itl4 removed
the stop.

Cause
-----
Newton diverges on a long step into an edge and leaves a NaN solution from which ngspice never recovers:

* The kit's BSIM-CMG (``bsimcmg.va``) has no ``$limit``, so nothing holds back a Newton update of the OSDI
  devices, and ngspice 45 runs at least 100 iterations on an attempt whatever itl4 says.
* In a deck of the FREF driver's first inverter alone, which stopped at 5.53 ns, the last accepted step was
  16 ps, across which the inverter's output rose from 0 to 0.5 V. The next attempt, of up to 20 ps to the
  ramp's end, did not converge, and KLU reported a singular matrix before the first NaN. The devices are
  well behaved at the accepted point, where an operating point at its node voltages gives finite currents,
  conductances and capacitances.
* ngspice retries a failed attempt from the last iterate, not from the accepted point. With ``set ngdebug``
  every retry then reported "non-convergence, node fref_in is nan" and took about 100 iterations (1414 for
  the last point), down to a step of 2.5e-23 s. In the sweep deck the NaN reaches ck_in, the first node of
  the matrix, which the message names, or with the DONE bridges present it says "cause unrecorded". With
  the sparse solver and cshunt at 1e-18 F every retry, down to a step of 6e-23 s, found a singular matrix at
  fref_in. Finite stamps would hardly give that with such a capacitance on every node, so the model's stamps
  at the last iterate are no longer finite.
* A breakpoint that held the step after that accepted point to 1, 5 or 10 ps moved the stop to a later edge
  at 9.55 ns. In the same deck 40 or 60 ohm in place of 50 ohm, or chgtol at 1e-15 or 1e-13, ran through.
  The stop depends on where a long step happens to land, not on one node or device.

At chgtol 1e-16 and trtol 7 the steps stay short enough, but with little margin. trtol at 14, which allows
about the same steps as chgtol at 2e-16, stopped the same deck. At trtol 10 the deck ran with 9% fewer
iterations, and its two outputs agreed with a run at a tenth of the tolerances (38664 points, 1046 s) within
0.052% of T_CKV, against 0.026% for the bench's own setting. It is not taken, since the step from 10 to 14 is
all the margin that this deck shows.

Fix
---
Not fixed in the deck. The bench keeps chgtol at 1e-16, trtol at 7 and gear of second order, and says why
next to its tolerances. A fix needs the simulator to restart a failed step from the accepted point, or a
model with limiting.

chgtol at 1e-15 with the maximum step held to 3 ps also keeps the steps out of long edges. On the short deck
it took 27136 iterations against 48692 and moved the two outputs by -0.85 and -0.92 ps against the run at a
tenth of the tolerances (5 ps gave 27038 iterations but moved them by +1.26 and -3.0 ps). Whole 16-point sweeps
ran through at tt (5.0 GHz, LEAD 40, 166848 iterations, and 3.0 GHz) and at ss (5.0 and 3.0 GHz), about 1.7
times cheaper than the bench's setting, but at ff and 5.0 GHz (LEAD 12) the sweep stopped with timestep too
small at 32.1 ns (``sweep_deck`` with these options, nominal TAU, schematic). It is not taken either.

Nothing else in the step control pays. ngspice never raises the order above 2, so maxord 3 gave the same
points as maxord 2. A 10 ps maximum step cost 0.2% more iterations than 20 ps. The CKV edges set half the
points. An idle CKV period costs 92 to 95 points with or without the TAU, of which about 10 per edge follow
the restarts at the source's ramp corners. Sources without breakpoints save those and lose more to
rejected steps (deck without the TAU, 11.75 ns):

+-------------------------------------------+-----------+-----------+------------+
| CKV source                                | accepted  | rejected  | iterations |
+===========================================+===========+===========+============+
| pulse with 20 ps ramps (the bench)        | 5723      | 1566      | 23493      |
+-------------------------------------------+-----------+-----------+------------+
| sine squared by tanh, 16 ps at 10 to 90%  | 5167      | 2324      | 25214      |
+-------------------------------------------+-----------+-----------+------------+
| sine, rail to rail                        | 4628      | 2317      | 25020      |
+-------------------------------------------+-----------+-----------+------------+
| pulse with 40 ps ramps                    | 5824      | 2089      | 26482      |
+-------------------------------------------+-----------+-----------+------------+
| pulse with 10 ps ramps                    | 5637      | 1830      | 23290      |
+-------------------------------------------+-----------+-----------+------------+

With the TAU, the tanh source took 47865 iterations and a sine through an extra 2-fin inverter 48313,
against 48692 for the pulse. The rail-to-rail sine took 45662, but slowed the CKV edge at the pin from 4.3
to 4.9 ps (10 to 90%) to 5.8 to 6.1 ps. The bench keeps the pulse.
