Kit drivers stalled the smoke run
=================================

What failed
-----------

The first smoke run of ``logic_cosim`` advanced only 0.24 ps in five minutes, with time steps near 1e-16 s.
The same deck with resistors in place of the 36 ``BUFx2_ASAP7_75t_R`` drivers ran 2 ns in one second, and two
kit buffers alone ran normally. The stall appears with eight or more kit cells and no XSPICE element at all,
so it is not caused by the bridges or d_cosim.

Cause
-----

With the default ``abstol`` of 1 pA the Newton iteration on the kit cells, whose extracted networks hold
resistors of a few ohms and capacitors of a few attofarads, does not converge at larger steps. ``reltol=1e-2``,
``gmin=1e-10``, ``rshunt=1e12``, ``method=gear`` and KLU were tried and did not help. ``vntol=1e-4`` alone did
not help either.

Fix
---

The smoke deck sets ``abstol=1e-10``. A 384 ns run then takes about two minutes of one core. At ff
(0.735 V, -40 C) the operating point then still failed (gmin and source stepping both gave up), and
``rshunt=1e12`` cured it. Any deck that holds ``logic_cosim`` with its 36 drivers (the loop deck among them)
needs the same options or another cure.

The kit buffers have since been replaced by the hand-written ``logic_driver`` (two inverters a pin), and the
smoke deck runs with the default tolerances in about 35 s of one core.
