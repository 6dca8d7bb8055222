Logic synthesis stalled in ABC
==============================

What failed
-----------

Synthesis of the logic in the stock flow (asap7, ``make -C $FLOW_HOME``) did not finish. Yosys sat in the
ABC pass for more than 12 minutes of one core and was stopped there.

Cause
-----

The pass that stalled is the generic ABC run at the end of Yosys's own ``synth`` script, ahead of the
flow's mapping to the library. The flattened logic is about 42,000 generic gates before that pass, most of
it arithmetic on register operands:

========== ============= ==========================================================================
module     generic gates arithmetic
========== ============= ==========================================================================
loop_filter       20,370 17 prepared FINE outcomes, two 17 x 16 products on the coarse path
counter_path       7,938 drift times TDC_PER_CKV, the window step (17 x 27), the registered gain product
gain_cal           5,019 both gains times the calibration scale (16 x 16), the 22-bit division
rc_encoder         4,574 the square of the phase remainder, the Taylor term times C0_CU (30 x 16)
========== ============= ==========================================================================

Run on one module at a time, the generic ABC script did not finish rc_encoder or counter_path within
150 s each. The flow's own mapping scripts finished every module: the speed script took 38 s on
rc_encoder, 67 s on counter_path, 29 s on gain_cal and 157 s on loop_filter, and the area script took
53 s on loop_filter and 15 s on counter_path.

Fix
---

``flow/config.mk`` passes ``-noabc`` to Yosys's ``synth`` (SYNTH_ARGS), so that only the mapping pass
runs, and selects the area script (ABC_AREA = 1). Synthesis then takes about 3.5 minutes of one core and
gives about 35,000 cells (3,560 um2).

The prepared outcomes in loop_filter were rewritten without a change of any result. Candidate i carries
the error 16 (i - 8), so its two products are the gains times 16 k and 256 k. The nine multiples of each
gain are formed once from shifts and four adders, and each candidate adds its own multiple. The carried
fraction and the calibration offset are summed once. This took loop_filter from 20,370 to 18,383 generic
gates. The logic bench still reports 0 failures and 0 unknown outputs after reset.
