TAU slicer settling within the reset
====================================

What failed
-----------
With the slicer's sampling node raised about a hundred times for noise (0.9 pF Cin, 0.54 pF Cref),
the first sizes did not settle within the FSM's reset (0.33 ns at tt, 0.47 ns at ss, 0.21 ns at
ff). Against a 1.2 ns reset the threshold moved by 3 to 12 mV at tt, the offset over two mismatch
seeds reached 23 and 47 ps at the TAU input, and single mismatched devices (the first stage's
switch at -35 mV, its PMOS at -20 mV) moved the threshold by 3 to 4 mV each. A larger stage with a
noise capacitor on o1 rang during AZ and left the second stage out of balance at its end.

Cause
-----
x carries about 1.7 pF with the first stage's gates, and the loop that stores the trip point has two
poles, x behind the switch and o1 with its capacitance. A large switch or a capacitor on o1 for
noise brings the second pole down to the loop's bandwidth, and the loop rings. The second stage can
only settle after the first, because every move of o1 reaches x2 through Cc. At the start of the
reset azb falls and VC rises, each moving x by about 0.26 V, and whatever of that the loop has not
removed by the end is stored, in a share that depends on each device's threshold. A regular-threshold
first stage has the gain but not the gm per fin, and its Miller load on x made the crossing lag by an
amount that followed its mismatch.

Fix
---
The first stage is a low-threshold inverter of 384 fins a side (about 48 mS at tt) with a 64-fin
switch and only 30 fF on o1, so its loop is a single dominant pole on x. azb is pulled down by a
256-fin super-low-threshold NMOS and up by a regular-threshold PMOS that turns on only after AZ has
opened the switches. The slicer deck drives AZ with 24 fins a pair of slicers, which the FSM's RST
driver (4 fins) does not match.

With a register scaled eight times for the purpose, the slicer deck gives as the worst of eight
seeds:

====== ============ ======================= ============ ========================
corner reset        PREN released after AZ  worst offset run
====== ============ ======================= ============ ========================
tt     0.33 ns      0.15 ns                 10.0 ps      slicer_final1
ff     0.21 ns      0.15 ns                 4.8 ps       slicer_final1
tt     0.33 ns      0.4 ns                  10.3 ps      slicer_final1_pren
ss     0.47 ns      0.4 ns                  11.6 ps      slicer_final1_pren
tt     0.66 ns      0.15 ns                 2.3 ps       slicer_final1_long
tt     0.66 ns      0.4 ns                  1.6 ps       slicer_final1_both
ss     0.94 ns      0.4 ns                  2.5 ps       slicer_final1_both
====== ============ ======================= ============ ========================

The residue is the reset's settling (tau-slicer-azb-step gives the PREN part), not the auto-zero
itself. The reset must be about twice as long as the FSM's passives make it now, and PREN released
0.4 ns after it, or the offset stays over the 6 ps row at tt and ss.
