TAU edge pulses too narrow
==========================

What failed
-----------
The start latch of the pre-discharge never set, so the TAU stayed in its first state after reset.

Cause
-----
The CKV edge pulses of the PFD came from three minimum inverters and were about 10 ps wide at tt.
They barely crossed VDD/2 and did not switch the NAND of the start latch.
Gating the rising-edge pulse through a third series PMOS later weakened it the same way.

Fix
---
Five-inverter delays give pulses of about 20 ps at tt. The pulse enable acts on the NAND that feeds
the delay chain, so the pulse NOR keeps two series PMOS.
