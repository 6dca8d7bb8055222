TAU error and offset with mismatch at tt
=======================================

What failed
-----------
The tau bench ran once at tt on the TAU of 438 transistors, before the precharge followed a copy of azb
(``python3 -m nutap.benches.tau`` with the signoff corner variables of tt, four workers, schematic, gear of
second order with reltol 1e-4 and chgtol 1e-16). It used 8874 s of CPU for the two LEAD searches and the five
sweeps at 5.0 GHz, and it failed.

The search at 5.0 GHz found base 40 (readings L-L-EE--EE-). The search at 3.0 GHz had not finished after its
16 cycles (L-L-L-L-E-E-L-L), so the nominal sweep at 3.0 GHz did not run. Every seed at 5.0 GHz converted its
first 12 points, but seeds 1, 2 and 5 read EARLY at phi 0.999 (an output 69 to 74% of T_CKV short) and seed
4 read LATE from phi 0.751 on, where one cycle gave no CMP_P edge. Over the points without a flag the error
in % of T_CKV was:

+------+--------+-----------------+------------------------+------------------------------------+
| seed | points | offset (mean)   | error, mean removed    | error in segments 0 to 7, phi_CT   |
|      |        |                 |                        | of 1/1024 then 127/1024            |
+======+========+=================+========================+====================================+
| 1    | 15     | -2.89           | 3.07                   | -0.63 -0.58, -2.21 -1.20, -2.44    |
|      |        |                 |                        | -1.49, -3.18 -2.12, -3.96 -2.92,   |
|      |        |                 |                        | -4.34 -3.43, -4.85 -4.04, -5.96    |
+------+--------+-----------------+------------------------+------------------------------------+
| 2    | 15     | -0.28           | 0.75                   | -0.63 +0.06, -0.48 +0.19, -0.97    |
|      |        |                 |                        | -0.35, -0.85 -0.22, -0.20 +0.32,   |
|      |        |                 |                        | +0.15 +0.48, -0.63 -0.28, -0.70    |
+------+--------+-----------------+------------------------+------------------------------------+
| 3    | 16     | +5.80           | 2.46                   | +6.59 +7.78, +3.97 +7.41, +5.62    |
|      |        |                 |                        | +6.88, +5.14 +6.45, +5.68 +6.97,   |
|      |        |                 |                        | +5.57 +6.57, +4.76 +5.84, +4.20    |
|      |        |                 |                        | +3.34                              |
+------+--------+-----------------+------------------------+------------------------------------+
| 5    | 15     | -5.64           | 2.93                   | -5.02 -3.15, -4.73 -3.36, -4.57    |
|      |        |                 |                        | -3.24, -4.80 -3.39, -7.87 -6.49,   |
|      |        |                 |                        | -7.85 -6.67, -7.94 -6.90, -8.57    |
+------+--------+-----------------+------------------------+------------------------------------+

against 0.8% for the error and 3% for the offset.

Cause
-----
Not traced. Two parts show in every seed. The point at phi_CT = 127/1024 (NC 147) reads 0.7 to 3.4% above the
point at 1/1024 (NC 1) of its segment, which the nominal sweep shows too at about 1.3%
(tau-bank-weight-in-sweep), so mismatch moves the bank's weight. The error also drifts with the coarse segment,
by about -0.75% a segment in seed 1 and in a step of about -3% between segments 3 and 4 in seed 5, so a part
follows NR, the number of units that the third pulse pair selects. The budget gives 0.3% to the unit resistors
over five seeds and 0.2% to the P and N launch skew, and the resistors' 0.5% cannot make several percent. Each
transistor takes its own 15 mV draw, so every select group's switch driver and every bank switch on the P side
differs from its N twin, and a timing or charge difference there enters each register once for each group or
bit that the codes turn on. Which of them sets the drift was not run.

The offsets of 5.8 and -5.6% are 12 and 11 ps at the TAU input, against 1.4 to 4.3 ps that the slicer deck gives
for the slicers alone at tt (tau-precharge-during-azb).

Fix
---
Not fixed. The rows tau_error and tau_offset stay open with these figures. The next step is a register-pair deck
with mismatch drawn on one group of devices at a time (select drivers, unit switches, ties, bank switches,
slicers), which takes seconds a seed, to find the devices that set the drift and the bank's part.
