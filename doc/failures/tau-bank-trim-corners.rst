TAU bank weights off the encoder's ratio at the corners
=======================================================

What failed
-----------
The weight of pair 1 against the bank code was measured at 5.0 GHz on the first-cut register, whose bit
capacitors had been fitted to the phase sweep at tt (``python3 -m nutap.tau_leaves bank --corner
tt,ss,ff``, schematic). Its departure from the encoder's 1/(1 + NC/1024), in % of T_CKV, was:

+-----+--------+--------+--------+
| NC  | tt     | ss     | ff     |
+=====+========+========+========+
| 1   | -0.049 | -0.008 | -0.087 |
+-----+--------+--------+--------+
| 8   | +0.004 | +0.032 | -0.027 |
+-----+--------+--------+--------+
| 64  | +0.107 | +0.054 | +0.101 |
+-----+--------+--------+--------+
| 128 | +0.198 | +0.112 | +0.226 |
+-----+--------+--------+--------+
| 147 | +0.173 | +0.157 | +0.125 |
+-----+--------+--------+--------+

On the register scaled eight times for noise, with the first cut's values scaled alike, NC = 128 read
+0.70% at tt, +0.50% at ss and +0.85% at ff, and NC = 64 +0.28, -0.00 and +0.41%.

Cause
-----
The first cut's trim was fitted to the whole phase sweep at tt, so it took up errors that were not the
bank's, the unit-node tails among them (tau-unit-node-tail). The wire load does not scale with
cap_scale, so each bit's parasitics weigh differently at each corner, and bit 0 reads 1.9 C_U at ff with
no capacitor of its own.

A second, corner-dependent part comes from the bank switches. S1 ends at CJ, when the trailing side of
pair 1 sets, so the switches turn off during the pair's common part, with VC at different levels in P and
N, and the 1- and 2-fin nands of the FSM take most of the pair to swing their gates at ss. With the bank
held on until well after the pair, a draft of the scaled register read +0.40, +0.40 and +0.49% at NC = 128
(tt, ss, ff). Turned off 40 ps after the pair instead, while the ties refill the unit nodes from VC, it
read +1.05, +0.95 and +1.38%.

Fix
---
The bit capacitors are fitted by least squares to the single-bit weights at tt, ss and ff together, with
the sensitivity of each corner taken from its tau_S (C0 = 8 tau_S / (R_U res_scale)). A bit whose switch
and wire alone outweigh its share gets no capacitor. On the scaled register the fit gave Cb0 to Cb7 of
0.6135, 1.596, 3.632, 7.454, 14.86, 30.81, 61.78 and 128.3 fF (times cap_scale), and the same run then
read at most 0.04% of T_CKV at tt, 0.25% at ss (NC = 64, -0.25%) and 0.22% at ff (NC = 147, +0.22%).
A second fit moved no bit by more than 2%.

Not fixed: what is left is the corner spread of the bank switches' turn-off, which a capacitor cannot
follow, and it exceeds the 0.1% that the error budget gives the bank and encoder at ss and ff. Turning
the bank off after the pair's common part, with gates driven hard enough to swing within the reset
width, would remove most of it.
