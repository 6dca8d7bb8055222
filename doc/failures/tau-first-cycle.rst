TAU first cycle after reset
===========================

What failed
-----------
In the loop bench's transistor run at tt the TAU read EARLY while RSTN was low, the first whole cycle
after RSTN rose read EARLY again, and the cycle after it read 4 LSB below the steady codes at an
unchanged phase error. The release deck (``benches/tau_release.sp``, tt, 4.0 GHz, phi = 1/1024, LEAD 38)
showed the same: the first whole cycle fired 143 ps before the later ones, inside the lead-in, and its
output was 30 ps off theirs. At ss with LEAD near 60 the first cycle fired inside the lead-in while the
later ones drifted toward LATE.

Cause
-----
The slicers did not finish their auto-zero in a normal reset. The precharge lifts VC from the slicer
threshold to VDD at the start of the reset and kicks x up through Cin. The reset pulse from DONE was
0.22 ns wide and its top reached only 0.66 V, so the auto-zero switch opened with x still about 4.6 mV
above the level a long reset leaves. Every steady cycle therefore fired at a lower VC than the first
one after RSTN, which is about 0.4 ns of amplify time at tt.

The lead-in ramp was emptied only through its own resistors. At ss with the large LEAD capacitors
switched in, xf was still partly charged when the next lead-in began, so each lead-in after a normal
cycle ended up to 0.13 ns earlier than the one after a long reset.

EARLY is the inverse of a dynamic node that was precharged only in the lead-in, so it kept its
power-up level through the reset and into the cycle in which RSTN rose.

Fix
---
Cdd is 7 fF instead of 4 fF. ys stays low until RST has reached VDD, the reset lasts 0.33 ns at tt,
and x ends within 0.3 mV of the level after a long reset.

Nxr holds xf and the LEAD capacitors at VSS outside S5. AMP now takes LDF (S5 and not LDF is S5 and
xf high) in place of the inverter on xf, so the count of the ramp is unchanged.

The EARLY node is precharged while AMP and DONE are both low. The TDC holds DONE low in reset and clears
it about 90 ps after the capturing FREF edge, so the flag still holds until it is captured. The LATE
node is cleared by one NMOS on rstnb. With both flag nodes started set, the release deck reads both
flags low in reset and in the cycle in which RSTN rises. The TAU holds 400 transistors, as before.

With these changes the release deck (``python3 -m nutap.tau_leaves release``, 4.0 GHz, phi = 1/1024, RSTN
released 0.4 ns after the second FREF edge, schematic) gave:

+--------+------+-------------------------------+------------------------------+------------------+
| corner | LEAD | first firing, first cycle     | output, first cycle          | flags in reset   |
|        |      | against the later ones (ps)   | against the later ones (ps)  | and release cycle|
+========+======+===============================+==============================+==================+
| tt     | 29   | +14.2 (+14.5 at a 1 ps step)  | +0.8 (+1.9 at a 1 ps step)   | low              |
+--------+------+-------------------------------+------------------------------+------------------+
| ss     | 43   | -29.9                         | +1.4                         | low              |
+--------+------+-------------------------------+------------------------------+------------------+
| ff     | 3    | +12.3 (1 ps step)             | -1.8 (1 ps step)             | low              |
+--------+------+-------------------------------+------------------------------+------------------+

At ss the auto-zero still ends 0.4 mV apart, and LEAD 43 lies at the edge of a window one or two codes
wide (tau-lead-in-corners), so the first cycle there reads EARLY while the later ones do not.
