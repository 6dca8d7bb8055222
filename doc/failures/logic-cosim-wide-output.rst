Co-simulation output wider than 32 bits
=======================================

What failed
-----------

The logic has 36 output bits (RSTN, BAND, FINE, NR, NC, SELDLY, LEAD, LOCKED). Packed into one output vector of
the wrapper, Verilator declares the port as a 64-bit ``VL_OUT64``.

Cause
-----

The ``vlnggen`` shim reads each output bit as ``topp->name & (1 << i)``. The shift is an ``int`` shift, so for
bit positions 32 to 35 it is undefined and on x86 reads bits 0 to 3 instead. The four most significant
outputs (RSTN and BAND5 to BAND3) would have copied FINE and LEAD bits.

Fix
---

The wrapper has two 18-bit output vectors, ``outputs_upper`` and ``outputs_lower``. Verilator keeps ports of
equal width in their declared order, which was checked in the generated ``Vlng.h``, and the d_cosim instance
still sees one list of 36 outputs, most significant first. The smoke run compares every output bus with the
trace and found no mismatch.
