TDC mid-scale offset from the strobe path
=========================================

What failed
-----------

The first sweep at tt put the code 7 to 8 edge at dt_out = +34 ps, nearly two LSB from zero, with seven
and a half stop taps.

Cause
-----

The stop line was sized on the assumption that the strobe latch and its two drivers add about one tap.
They add less, and the sampler decides at the falling edge of the inverted strobe, so the strobe reached
the samplers when the start edge had passed only about six taps.

Fix
---

With nine and a half stop taps the edge sat at -5 ps. The strobe set gate then became an OAI21 (see the
note on the strobe release), which is about one tap slower, and the stop line went back to eight and a half
taps. The edge now sits at +7 ps at tt and at ss.
