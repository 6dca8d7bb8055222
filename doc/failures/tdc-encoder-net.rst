TDC encoder net shorted to a dummy load
=======================================

What failed
-----------

A conversion at dt_out = 0 read code 2 where the samplers held seven ones. The AOI21 that forms the
complement of D2 sat at 0.49 V.

Cause
-----

The inverters that load the stop line like sampler inputs had their outputs named ``nd2`` to ``nd8``, and
the encoder output for D2 was also ``nd2``. Two gates drove one net.

Fix
---

The dummy outputs were renamed (``nl`` plus the tap number). After the fix the tdc, counter and refbuf cells
were checked for nets driven by more than one gate output, and none remain.
