Cold start off the channel's FINE mid-code
==========================================

What failed
-----------

The model bench's cold starts placed each band so that FINE's mid-code lay on the channel (FCW 12.0 and 20.0)
or close to it (channel 16 + 3/1024). With the bands where the dco's period steps put them, FINE must pull up
to half a band step (about 110 codes) after the band search. Loop model at ff on the dco and TDC figures of
the clean-clone run of 2c7abe3 (FINE LSB 303.2 kHz at 4.0 GHz, band step 4.385 ps, TDC LSB 15.55 ps), ideal
TAU, no ring noise, FCW 12.0 to 20.0 in steps of 0.25: the cold start took 6.57 us at 12.75, 6.28 us at 13.0,
6.17 us at 13.75 and 5.59 us at 16.75, and 1.87 to 2.61 us elsewhere. With the tt and ss figures the worst was
2.76 and 2.79 us, at ss with the band search's top band mended (``band-search-top-band.rst``). These
starts are the bench's cases ``start12`` to ``start20``, ``start12_75`` and ``start16_75`` and its row
``cold_lock_channels``.

Cause
-----

* After a counter-path frequency step FINE is off by up to the step's resolution, one CKV period over the
  16-cycle window: about 80 FINE codes at ff and FCW 12.75, 38 at tt and 16 at ss.
* The TDC reads the phase within its own one-period cell, and that cell lies half a period from the counter's
  in the cycles with SELDLY low. A phase behind the reference by a quarter period then reads as saturated
  ahead (code 15), while the phase behind beyond the TDC's range on the other side reads EARLY, which is not
  accepted. While the phase slips, the accepted saturated codes are mostly 15 and walk FINE down whatever the
  sign of the frequency error.
* Within two periods of drift a saturated TDC on the other side from the drift wins over the counter path, so
  the counter's correction is undone in the same cycles.

Loop model at ff with FINE preset on the channel: every channel from 12.0 to 20.0 locked within 2.23 us; with
FINE preset 10 or 20 codes fast, within 2.29 and 2.42 us; with FINE 10 codes slow, 12.75 did not lock and
three channels took 3.16 to 3.70 us. The saturated TDC's pull is one-sided.

The counter's cell is not centred on the TDC's lock point either. In lock, drift plus the encoder's edge
fraction is an integer that changes between cycles of one channel: at tt it steps where the edge fraction
passes about 0.25, at ff and FCW 12.75 near 0.8.

Attempts
--------

All in the loop model with the figures above, FCW 12.0 to 20.0 in steps of 0.25; none is taken.

1. Frequency window of 64 cycles: five channels without lock at ff, new misses at tt and ss.
2. Without the rule that a saturated TDC opposite the drift wins: ff within 2.65 us but no lock at 13.25 and
   18.25; no lock at tt 12.25, 13.25 and 15.25; no lock at ss 14.25, 16.25 and 17.25. There the counter path
   and the saturated TDC hold the phase a cell behind the reference, the counter pushing in two cycles of four
   and the TDC in the others.
3. Frequency window of 32 cycles: worst 5.90 us at tt, no lock in three channels at ff.
4. EARLY cycles taken as saturated low in acquisition: worst 4.35 us at tt, no lock at ss 19.25, 6.28 us at ff.
5. The opposing TDC wins only within 8 cycles of a code in range: as attempt 2.
6. The counter's far test on drift plus edge fraction (the counter's cell) instead of drift, with the coarse
   error taking that cell's sign and the opposing rule dropped: every channel locks at tt and ss and all but
   19.75 at ff, but 7 channels at ff, 6 at ss and 2 at tt take 3.05 to 3.81 us, 12.25 at ff ends without its
   calibration in use, and relock at ff from FCW 12.0 rises to 1.72 us.

Status
------

Open. The row ``cold_lock_channels`` stays in ``signoff/pending`` with its figures. A mend needs the counter's
cell centred on the TDC's lock point, or a frequency estimate finer than one period per window, so that a
saturated code is used only where its side is certain.
