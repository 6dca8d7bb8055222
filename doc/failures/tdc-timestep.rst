TDC sweep stopped on bench nodes
================================

What failed
-----------

The sweep deck stopped with "timestep too small" at a 10 ps and at a 5 ps maximum step, each time at a
different TDC event (a strobe set, a clear, a DONE edge). The node named was always a bench node upstream of
the TDC (``fref``, ``fref_buffer``, ``rstn_buffer`` or a comparator source), which sat at a rail at the time.
With FREF fed from 50 ohm into the pin and a few femtofarads, the run stopped within the first nanosecond.
At ff (-40 C) the deck stopped at 4 ps and 5 ps with Gear and with the trapezoidal rule, and at 2 ps in the
third refinement, which then ran at 1 ps.

Cause
-----

Two causes were found. The TAU reset input modelled on DONE had nothing on its output but the model's drain
charge, and with that inverter removed the 5 ps run at tt went through. The 50 ohm source into a gate node
stopped the run on its own, as the refbuf bench also does at 2 ps. The node named in the message was never
the cause, and the step at which the deck stops changes from one netlist edit to the next.

Fix
---

The TAU reset inverter on DONE carries 1 fF on its output. FREF comes from a source with 50 ps edges through
a copy of the reference buffer's output stage, as it does on the chip. The deck integrates with Gear of
second order and ``itl4=100``, at a 5 ps maximum step at tt and ss and 2 ps below 0 C. A deck that still
stops is rerun once at half its step, and a second stop fails the bench.

At the crossings run outside CI, ss transistors at -40 C and ff transistors with passives at +20% (also
-40 C), the third refinement stopped at the FREF edge at 16 ns at 2 ps and again at 1 ps. At ss and -40 C a
run started at 1 ps (``NUTAP_TDC_STEP_SCALE=0.5``) went through the coarse sweep and three refinements and
stopped in the fourth at 1 ps and at 0.5 ps. Both crossings were run at a 1.5 ps step
(``NUTAP_TDC_STEP_SCALE=0.75``).
