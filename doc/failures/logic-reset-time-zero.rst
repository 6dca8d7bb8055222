Preset codes missing before the first CKR edge
==============================================

What failed
-----------

In the Verilator library the logic started with BAND, FINE and LEAD at zero and SELDLY low, and took its
presets only at the first CKR edge. In a transistor run started from preset codes the oscillator would run in
band 0 until then.

Cause
-----

Verilator is two-state and initialises every variable to zero. POR_N is already low at time zero, so no
falling edge reaches the flops with asynchronous reset, and they keep zero until a clock edge finds the reset
asserted.

Fix
---

While the synchronised reset is asserted, ``nutap_logic`` drives BAND, FINE, LEAD and SELDLY from the preset
parameters, and the flops take the same values as their reset values. The smoke run shows the presets on the
bridged outputs from time zero.
