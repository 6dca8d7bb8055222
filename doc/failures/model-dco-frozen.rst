DCO model held its start frequency
==================================

What failed
-----------

In the logic bench the DCO model kept the frequency of its start codes for the whole run. After a +2% FCW
step the logic drove FINE to 1023, yet the model stayed at 4.135706 GHz and the phase error kept falling by
0.332 cycles every reference cycle. The earlier passing cases had passed only because each started at its
preset codes.

Cause
-----

The model retuned only when ``$isunknown({band, fine})`` was false. In Icarus Verilog 13 that call returned 1
on the concatenation of the two ports while ``$isunknown(band)`` and ``$isunknown(fine)`` each returned 0.

Fix
---

Each port is tested on its own: ``!$isunknown(band) && !$isunknown(fine)``. The bench was run again with the
fix and the FINE code now moves the model frequency at every CKR.
