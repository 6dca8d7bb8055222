TAU bank weighs about 9% off in the phase sweep
===============================================

What failed
-----------
The nominal 16-point sweep of the resized TAU at tt and 4.0 GHz (``python3 -m nutap.tau_leaves sweep --corner
tt --base 34``, seed 0, schematic, tolerance-controlled steps, 1413 s of one core) converted every point
without a flag, with an error of 1.10% of T_CKV (mean removed) and an offset of +2.44%. The first-cut TAU read
2.96% in the same sweep. The error alternates with the bank code:

+------------------+--------------------------------------------+
| phi_CT           | error in each coarse segment, NR = 0 to 7  |
+==================+============================================+
| 1/1024 (NC 1)    | -0.15, -0.41, -0.39, -0.46, -0.57, -0.47,  |
|                  | -0.89, -1.10                               |
+------------------+--------------------------------------------+
| 127/1024 (NC 147)| +0.91, +0.93, +0.88, +0.72, +0.65, +0.47,  |
|                  | +0.29, -0.41 (phi 0.999)                   |
+------------------+--------------------------------------------+

Cause
-----
Between NC = 1 and NC = 147 the output moves by about 1.3% of T_CKV more than the encoder's C0/C_U = 1024
gives, so the bank weighs about 9% more in the TAU than in the bank deck, whose fit left 0.04% at tt. The
bank deck turns the bank off 50 ps after the trailing side of pair 1 sets; in the TAU the bank switches
follow S1 through the FSM's nand gates, and their turn-off charge was already seen to move the weight by
0.55 to 0.89% (tau-bank-trim-corners). Which of the two differs was not run. The slower drift over NR
(about -0.1% a segment) was not traced either.

Fix
---
Not found. The bank deck must switch the bank as the TAU does before its fit can stand for the TAU.
