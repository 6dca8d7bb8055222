TDC strobe stayed set at ss
===========================

What failed
-----------

At ss (0.665 V, 125 C) every conversion of the sweep read code 1 and DONE came 80 ps after CMP_N, while
the same deck at tt read a clean transfer curve. VALID, PAR and RANGE still looked right.

Cause
-----

The sample strobe is a set-reset latch, set by the stop line and released by a short pulse after each FREF
edge. Its set input was the level of the last stop tap alone. In the sweep FREF follows the falling CMP
edges by 120 ps, and at ss the falling edge needs about 250 ps to run down the stop line, so the set input
was still active during the release pulse. The set won, the strobe never fell and the samplers stayed
closed on their first code. In the loop the same happens whenever FREF arrives less than one stop-line
delay after the TAU has cleared CMP_N.

Fix
---

The set term is now an OAI21 that also needs the buffered CMP_N high, so it ends one gate after CMP_N
falls, however far the falling edge has got down the line. A spare inverter on the CMP_P side keeps both
input buffers equally loaded.
