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
* Beyond its range behind the lock point the TDC reads EARLY, which is not accepted, while ahead of it the
  code saturates at 15 and is accepted. As the phase slips through whole periods, the accepted codes are
  mostly 15 and walk FINE down whichever way the frequency is off, so an oscillator left slow by the band
  search is pulled the wrong way.
* Within two periods of drift a saturated TDC on the other side from the drift wins over the counter path, so
  the counter's correction is undone in the same cycles.

Loop model at ff with FINE preset on the channel: every channel from 12.0 to 20.0 locked within 2.23 us; with
FINE preset 10 or 20 codes fast, within 2.29 and 2.42 us; with FINE 10 codes slow, 12.75 did not lock and
three channels took 3.16 to 3.70 us. The saturated TDC's pull is one-sided.

The counter's cell was not centred on the TDC's lock point either. In lock, drift plus the encoder's edge
fraction should be a constant integer, but it changed between cycles of one channel: at tt it stepped where
the edge fraction passed about 0.25, at ff and FCW 12.75 near 0.8. The counter's outputs settle after CKR,
so the COUNT that the logic reads at a CKR edge is the one latched at the edge before, while the reference
took the edge fraction of the cycle after it: one fcw fraction off, so the drift in lock sat off centre by
the channel's fraction.

Attempts
--------

All in the loop model with the figures above, FCW 12.0 to 20.0 in steps of 0.25. Attempts 1 to 8 are not taken.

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
7. The reference takes the edge fraction of the count's own cycle, two fcw fractions behind the encoder's
   phase: the drift plus edge fraction is then constant in lock at every channel run. FCW 12.75, 13.75 and
   16.75 at ff lock within 3 us, but 12.25 at ff no longer locks and 13.0 still takes 6.28 us.
8. As 7, and a fall of the drift by a period and a half from its highest since the TDC last read in range
   marks a slip down a cell, after which a code saturated high is taken as saturated low until the TDC reads
   in range: only 13.0 at ff misses, 6.28 us. The band search had ended there in the slower of two bands
   that read 3 periods either side of the channel over 32 cycles, 150 FINE codes below it.
9. As 8, and on equal readings the band search takes the band above.

Fix
---

Attempt 9 is taken (``rtl/counter_path.sv``, ``rtl/band_search.sv``, ``rtl/nutap_logic.sv``). Loop model on
the same figures, ideal TAU, no ring noise: over FCW 12.0 to 20.0 in steps of 0.25 the worst cold start is
2.71 us at tt, 2.61 us at ss and 2.86 us at ff, and relock from and to FCW 12.0 and 20.0 stays within
0.79 us. Over the channels halfway between (12.125 to 19.875 in steps of 0.25) the worst is 2.47 us at ss
and 2.69 us at ff, but 3.29 us at tt at FCW 12.125, the one channel of the 195 run that misses 3 us; it is
the bench's case ``start12_125``. Two further changes were run and not taken: clearing the slip mark on a
rise of a period and a half as well (3.62 us at ff and FCW 13.375), and recentring after a slip only when
the TDC read in range for two cycles (FCW 12.125 at tt met, but 5.01 us at ff and FCW 14.0 and relock at tt
1.55 us).

In the clean-clone sign-off run of c17205f, with the TAU's error table at tt and ff and the ring's noise,
row ``cold_lock_channels`` reads 2.72, 2.64 and 2.73 us at tt, ss and ff (``start12_125`` 1.93 us at tt);
the scan's miss stands in ``signoff/pending`` as ``cold_start_scan``.
