Refbuf clock net shorted to its port
====================================

What failed
-----------
The buffered CKV inside refbuf was a net named ``ckv``. ngspice reads net names without regard to
case, so ``ckv`` and the port ``CKV`` were one net. The second inverter of the CKV input drove the
port back through the first, which made a latch on CKV that the oscillator buffer had to overpower at
every edge, and the retiming flops were clocked by the raw port.

Cause
-----
Net names that differ from a port only in case.

Fix
---
The buffered clock nets are named ``ckin`` and ``ckbuf``. CKR now follows a CKV rising edge by about
14 ps more at tt (51 ps against 37 ps in the counter testbench at 8 GHz), the delay of the restored
buffer.
