Counter reads with CKR on its wire load alone
=============================================

What failed
-----------
The counter bench loads CKR with the logic's clock pins: 60 kit flop clock inputs (120 fins of each
type) and 5.3 fF of pin wiring (``benches/counter_run.sp``). With those three lines removed, so that CKR
carries only the wire load of the refbuf's netlist, the bench's own decks at 4.5 and 5.1 GHz read wrong
at tt, ss and ff. At 4.5 GHz one read-to-read increment is 10 where 18 is due, 8 low, and one read is
unstable (COUNT moves within the read window around the CKR rising edge or sits between levels); at
5.1 GHz one read is unstable. The same decks with the load in place read right at every corner.

The run: ``signoff sim signoff/nutap.toml counter --corner C`` for C = tt, ss and ff, in two copies of
the tree at commit 1cd9801 whose ``nutap/benches/counter.py`` held the frequencies 4.5 and 5.1 GHz,
one with ``benches/counter_run.sp`` as committed and one without its lines ``Nckrp``, ``Nckrn`` and
``cckr`` (schematic, outside CI). The bench counted 2 errors at 4.5 GHz and 1 at 5.1 GHz in every
corner without the load, and none with it.

Cause
-----
The count latches close on a strobe made from CKR's falling edge (``circuits/counter.sp``), placed for
bits 0 to 3 between two counted CKV edges. The refbuf's CKR driver is sized for the logic's 60 clock
pins, so with wire load alone CKR falls sooner after the CKV edge that launches it: in the 4.5 GHz decks
above its falls crossed half the supply 40.1, 52.4 and 31.1 ps after that edge at tt, ss and ff (mean of
each deck), against 53.4, 70.9 and 41.5 ps with the load. The latches then close earlier against the
ripple. An error of 8 is the weight of bit 3, so the latch of bit 3 closed before the carry into it
had settled; the latch nodes were not probed in these runs.

Fix
---
None in the circuits. The counter's figures hold with CKR loaded as the bench loads it, which is the
load of the logic's clock pins that the refbuf's driver is sized for. The README, the datasheet's pin
table and the counter's strobe comment say so; an integration that leaves CKR lighter must move the
strobe or load CKR to match.
