Reset gains and calibration step set for different loop gains
=============================================================

What failed
-----------

With the model bench running the logic at its reset registers (ALPHA 2294, RHO 524, CAL_STEP 43, CAL_EXPECT 77),
no corner gave a calibrated 8 MHz loop. The runs were the model bench's Icarus loop alone (``model/model_bench.sv``
through ``bench_parameters`` and ``simulate`` of ``nutap.benches.model``), on the ideal TAU without ring or TAU
noise, with the TDC LSB of the block figures (21.5, 29.0 and 16.2 ps at tt, ss and ff), FINE steps of 0.0160,
0.0300 and 0.0076% of f, and band steps of 9.0, 16.9 and 4.5 ps from the dco period model:

.. list-table::
   :header-rows: 1

   * - corner
     - calibration, five cold starts
     - channel 16 + 3/1024
   * - tt
     - channel, FCW 20.0 and 20.0/1.02 out of window (scale 0.38 to 0.47), default gains kept
     - 7.57 MHz on the default gains
   * - ss
     - no calibration in use, the 43-code step sent every read out of range at the channel and near FCW 20.0, and both starts near FCW 12.0 read a scale of 0.45, out of window
     - 11.75 MHz on the default gains
   * - ff
     - accepted in every case
     - 3.32 MHz, 1.25 dB, and FCW 12.0 never relocked after its +2% step

Cause
-----

A finished calibration sets ALPHA_USED times the loop gain to ALPHA/4096 x CAL_EXPECT/(16 CAL_STEP), which
the reset set made 0.063. CAL_STEP and CAL_EXPECT had been taken from the logic bench's model (a loop gain of
0.112), while ALPHA and RHO hold for 0.25. The model bench passed its own step and expected reading, so no bench
ran the four reset values together.

Fix
---

CAL_STEP 19 (0.3% of f at the FINE step of a 0.25 loop gain) and CAL_EXPECT 76, so that the calibration targets
the gain that ALPHA and RHO are set for. The model bench passes none of the four, and row calibration counts
its cold starts whose calibration did not finish in use. The same runs then calibrate in every case, with
7.47 to 8.55 MHz and at most 0.70 dB over the five cases at the three corners. The logic bench's model keeps
its own gain and passes its own step and reading.
