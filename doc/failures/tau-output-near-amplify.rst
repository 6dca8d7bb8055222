TAU output short when the first slicer fires near AMP
=====================================================

What failed
-----------
In release decks at 4.0 GHz and phi = 1/1024 (``python3 -m nutap.tau_leaves release --leads``, nominal TAU,
schematic) the output t(CMP_N) - t(CMP_P) depended on where the first firing fell after AMP, so the lead-in
was not common mode to the output. With the lead-in of tau-lead-in-corners the output at tt was -24 ps with
the first firing 0.07 ns after AMP, -52 ps at 0.20 ns and -60 to -74 ps from 0.30 ns on. After the
level-ended lead-in it was:

+--------------------------------+-------+-------+-------+-------+-------+-------+-------+
| first firing after AMP (ns)    | 0.058 | 0.112 | 0.176 | 0.266 | 0.339 | 0.477 | 0.728 |
+================================+=======+=======+=======+=======+=======+=======+=======+
| output, tt (ps)                | -9.0  | -16.5 | -31.8 | -50.6 | -65.4 | -56.5 | -66.5 |
+--------------------------------+-------+-------+-------+-------+-------+-------+-------+

The EARLY window ended 0.1 ns after AMP, so the LEAD search placed the base where the output was still
20 to 40 ps short. Across a sweep of phi the first firing moved inside the window, and the output moved
with it by about one TDC LSB a LEAD code, which the tau bench and the loop read as cancellation error.

Cause
-----
During amplify VC falls at about 20 mV/ns, and the slicer needs a few mV of overdrive, so it fires some
100 to 200 ps after VC crosses its level. A slicer that fires within about 0.2 ns of AMP crossed its level
while the fine lead-in was still pulling VC down eight times faster, and there the time between the two
crossings is the snapshot's difference over the lead-in's rate, not over the amplify rate.

Fix
---
The EARLY window now ends about 0.15 ns after AMP at tt (Cwe 8 fF in place of 4 fF), and Rwl is 43 kOhm so
that the LATE window still ends about 0.45 ns after AMP. A cycle whose output is well short then counts as
EARLY and moves the base down. With Cwe at 12 fF the EARLY window at ss ended later than 0.44 ns, close to
the 0.55 ns that the cycle limit leaves there, so it was not kept. The windows scale with the passives, as
the amplify time constant does. The output still changes by about 20 ps between the EARLY edge and the
middle of the window at tt, so at tt the base is better placed about ten codes below the EARLY edge than
four. The ss and ff windows are too narrow for that.
