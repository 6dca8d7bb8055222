Relock across an integer FCW over 1 us
======================================

What failed
-----------

A -2% step from channel 16 + 3/1024 to 15.6829, written through the register bus as FCW_FRAC and then
FCW_INT, relocked in 1.11, 1.65 and 1.41 us at tt, ss and ff in the loop model on the dco and TDC figures of
the run of 2c7abe3 (ideal TAU, no ring noise), against the specification's 1 us. The +2% step from the same
channel relocked in 0.36 to 0.66 us. The model bench's case ``step16_down`` shows it (row relock_channel).
In the logic bench the same step written in either order ran two cycles on a word neither the old nor the
new one and started two band searches where none was due (cases ``fcw_fraction_first`` and
``fcw_integer_first``, 1.356 and 1.556 us).

Cause
-----

Each half of the FCW loaded into the loop when it was written. Between the two writes the loop ran on 16.6829
(fraction first) or 15.0029 (integer first), a whole integer off. The counter path took that word for two
cycles, and the sequencer saw the FCW move by more than 1/32 of the searched one, so it ran the band search
and its calibration again, once for the partial word and once for the final one. The relock row did not
show it, because its steps start or end at FCW 12.0 and 20.0, and the one that crosses an integer (19.61 to
20.0) leaves a partial word of 19.0, within 1/32 of the searched one.

Fix
---

The register block holds a written half until the other half is written, in either order, and then loads
the whole word. A half written alone loads 16 cycles after its write. With it ``step16_down`` relocks in
0.69, 0.46 and 0.70 us in the same model runs, and the logic bench's cases pass with one band search and
relock in 0.316 us in both orders. The write of FCW_INT alone (16.25 to 17.25) relocks in 0.928 us, 0.064 us
later than before, which is the wait for the other half.
