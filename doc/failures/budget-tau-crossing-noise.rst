TAU slicer noise at the crossing
================================

What failed
-----------
The first estimate of the slicers' own noise at the crossing gave 10.1 ps a conversion at tt, more
than everything else in the TAU together, and it moved the wrong way when o1 was given more
capacitance.

Cause
-----
The noise at o2 of a slicer whose x and x2 are held by noiseless 1 Mohm conductances was divided by
the gain from VC to o2 measured on the crossing ramp (about 300). The two came from different
operating points. Held at their auto-zero levels, both stages sit at their trip points, and the
response from VC to o2 in that analysis peaks near 9000, so the noise was overstated about thirty
times. Holding x and x2 where the ramp fires instead put the output stage off its trip point and
made the result depend on the exact hold levels.

Fix
---
x and x2 are held at their auto-zero levels, where both stages pass as the slicer fires, and the
noise at o2 is referred through the peak of the response from VC in the same analysis, which weighs
the input noise by the comparator's own bandwidth. The ramp run gives the threshold and the gains
that refer the stored noise of x and x2. The result is an estimate from simulated sensitivities and
device noise; with the final slicer and register it is 0.57 ps at tt and 1.07 ps at ss for both
slicers (tau_noise bench).
