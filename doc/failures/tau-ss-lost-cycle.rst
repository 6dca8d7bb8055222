Tau at ss: a lost cycle and a point that moves with the tolerances
==================================================================

What failed
-----------
Short sweeps of the nominal TAU (392 transistors, schematic) at ss, with LEAD at 50 (the preset for
4.0 GHz) and the points phi = 1/1024, 0.374, 0.626 and 0.999, were run with trap at the tolerances
as set and at a tenth of them.

At 3.0 GHz the cycle at phi = 0.374 gave no CMP_P, CMP_N or DONE edge in both runs, and neither
EARLY nor LATE was set at the next FREF edge. The point at phi = 0.999 then moved by 0.25% of T_CKV
between the two runs, while a sweep of that point alone moved by 0.05%.

At 5.0 GHz the point at phi = 0.999 read -9.06% of T_CKV with the tolerances as set, -8.84% at half
of them and -0.54% at a tenth, without a flag. CMP_P moved by -71 ps and CMP_N by +66 ps. The other
three points agreed within 0.08%. The captured CKV falling edge of that point lies 70.5 ps after FREF
at the pins.

Cause
-----
Not found. The 5.0 GHz point takes one of two outcomes rather than converging, which points to a
race inside the TAU near the snapshot edge. The lost cycle at 3.0 GHz is not reported by the
flags, which the EARLY and LATE windows must do.

Fix
---
None yet. The tau bench fails a sweep with a cycle that has no comparator edge, and the comparison
at a tenth of the tolerances is to be repeated at ss on the TAU with its new windows and PFD.
