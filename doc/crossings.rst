Crossings
=========

The sign-off corners move process, supply, temperature and passives together. Three crossings split
them, and each block's shortest testbench that still shows its function was run once at each of them,
outside CI, on the schematic:

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - supply (V)
     - temperature (C)
     - passives
     - arguments
   * - slow and cold
     - ss
     - 0.665
     - -40
     - +20%
     - ``--corner ss --at temp=-40``
   * - fast and hot at low supply
     - ff
     - 0.665
     - 125
     - -20%
     - ``--corner ff --at temp=125 --at vdd=0.665``
   * - passives against transistors
     - ff
     - 0.735
     - -40
     - +20%
     - ``--corner ff --at res_scale=1.2 --at cap_scale=1.2``

Each run is ``signoff sim signoff/nutap.toml BENCH ARGUMENTS --out build/crossings/NAME -j 1``. The tool
writes the run's header with the changed temperature, supply or passive scale, and the bench reads its
corner from it as at a sign-off corner. The benches are the block benches of the sign-off configuration:
``dco`` (every band at both fine ends, with outbuf driving the serializer load), ``tdc`` (the transfer
sweep with its input stage), ``counter`` and ``refbuf``. The dco bench ran whole, in 7 to 13 core-minutes,
so no shortened form was needed. The tdc runs at the two crossings at -40 C were made with
``NUTAP_TDC_STEP_SCALE=0.75`` (a 1.5 ps step), because the deck stopped at 2 ps and at 1 ps there
(``doc/failures/tdc-timestep.rst``).

Results
-------

All figures are from the schematic, with the counter as mended (148 transistors). CPU is the bench's own
figure in core-seconds.

.. list-table::
   :header-rows: 1

   * - figure
     - needed
     - slow and cold
     - fast and hot
     - passives against transistors
   * - dco.f_low_ghz
     - at most 3.0
     - 0.895
     - 1.762
     - 1.809
   * - dco.f_high_ghz
     - at least 5.0
     - 6.943
     - 7.788
     - 11.10
   * - dco.overlap_min_pct
     - at least 20
     - 80.3
     - 75.7
     - 79.7
   * - dco.fine_range_pct_min
     - at least 5
     - 6.51
     - 5.11
     - 6.10
   * - dco.fine_lsb_pct at 4 GHz
     - at most 0.05
     - 0.026
     - 0.011
     - 0.013
   * - dco.power_mw and outbuf_power_mw at 4 GHz
     -
     - 0.453, 0.029
     - 0.659, 0.030
     - 1.145, 0.042
   * - dco.ckout_rise_ps and ckout_fall_ps (20 to 80%)
     -
     - 7.5, 6.6
     - 5.7, 5.0
     - 4.7, 4.2
   * - dco.ckout_duty_pct
     -
     - 48.9
     - 48.9
     - 49.1
   * - dco bench CPU
     -
     - 751
     - 419
     - 464
   * - tdc.lsb_ps
     -
     - 25.2
     - 21.5
     - 16.1
   * - tdc.dnl_max_lsb
     - below 1
     - 0.25
     - 0.14
     - 0.22
   * - tdc.midscale_ps
     -
     - 3.8
     - 2.1
     - 2.2
   * - tdc.done_ps
     - at most 150
     - 91.4
     - 77.6
     - 55.4
   * - tdc.range_errors and hold_errors
     - 0 and 0
     - 0 and 0
     - 0 and 1
     - 0 and 0
   * - tdc bench CPU
     -
     - 815
     - 277
     - 901
   * - counter errors at 3, 5 and 8 GHz
     - 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - counter.errors_8ghz_next
     - 0
     - 0
     - 0
     - 0
   * - counter bench CPU
     -
     - 470
     - 430
     - 556
   * - refbuf.fref_delay_ps
     -
     - 27.1
     - 21.9
     - 18.9
   * - refbuf.launch_min_periods to launch_max_periods
     - 1 to 2
     - 0.985 to 1.860
     - 1.007 to 1.882
     - 1.019 to 1.894
   * - refbuf.ckv_to_ckr_min_ps to max_ps
     -
     - 71.3 to 71.3
     - 60.7 to 60.7
     - 46.6 to 46.6
   * - refbuf bench CPU
     -
     - 46
     - 43
     - 49

The refbuf's launch figures give, for each of the bench's ten FREF edges, the time from FREF to the CKV
edge that launched CKR, in CKV periods at the block's pins. The bench walks CKV by an eighth of a period
per reference cycle, so a block that retimes on the right edge shows a spread of 7/8 of a period and a
constant delay from that edge to CKR. The flops see CKV through two inverters, so the first edge that
captures FREF may lead it at the pins by a few picoseconds (0.985 periods at the slow and cold crossing,
0.984 at ss). The refbuf holds no resistor or capacitor that scales, so its figures at the third crossing
equal those at ff.

The counter's second 8 GHz run (``errors_8ghz_next``) starts so that the count is 255 after the edge
that launches the CKR fall, and the next edge carries through all eight bits while the count latches
close. It is printed apart from ``errors``.

The mended counter at the sign-off corners, by ``signoff sim signoff/nutap.toml counter --corner C``:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - counter errors at 3, 5 and 8 GHz
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - counter.errors_8ghz_next
     - 0
     - 2
     - 0
   * - counter.power_mw
     - 0.0070
     - 0.0060
     - 0.0084
   * - counter bench CPU
     - 550
     - 407
     - 466

Half the time step
------------------

Three runs were repeated at half their bench's maximum step at the slow and cold crossing or the fast and
hot one, with the step scale variable of the bench. The CKOUT edges move by 0.2 ps (4%) and every other
figure by less than 0.1%:

.. list-table::
   :header-rows: 1

   * - run
     - figures at the bench's step
     - figures at half of it
   * - refbuf, slow and cold, ``NUTAP_REFBUF_STEP_SCALE=0.5``
     - FREF delay 27.148 ps, launch 0.98546 to 1.8604 periods, CKV to CKR 71.30 ps
     - FREF delay 27.135 ps, launch 0.98552 to 1.8604 periods, CKV to CKR 71.26 ps
   * - counter, slow and cold, ``NUTAP_COUNTER_STEP_SCALE=0.5``
     - no count error in any run, 0.0056919 mW
     - no count error in any run, 0.0056933 mW
   * - dco, fast and hot, ``NUTAP_DCO_STEP_SCALE=0.5``
     - f_low 1.7617 GHz, f_high 7.7876 GHz, overlap 75.66%, fine range 5.113%, CKOUT rise and fall 5.65 and 4.96 ps, duty 48.95%
     - f_low 1.7618 GHz, f_high 7.7905 GHz, overlap 75.62%, fine range 5.113%, CKOUT rise and fall 5.52 and 4.75 ps, duty 48.96%

Failures
--------

- counter, slow and cold: before the mend the latches of bits 4 to 7 closed 20 ps after bit 7 switched,
  too soon for a 1-fin latch, and the bench read 2, 1 and 1 wrong counts at 3, 5 and 8 GHz. Mended by a
  separate, later strobe for bits 6 and 7 (``doc/failures/counter-late-strobe-cold.rst``). A first mend
  that delayed one strobe for all four bits failed ``errors_8ghz_next`` at the fast and hot crossing, and
  is recorded in the same note.
- counter, ss: ``errors_8ghz_next`` reads 2, as it does with the original strobe, because the ripple from
  bit 4 to bit 7 and the latch write outlast one 8 GHz period. The ss oscillator reaches 5.6 GHz at most,
  and the same run at 5.6 GHz read no error with the original strobe. It stays open until the counter is
  judged at each corner's own top frequency.
- tdc, fast and hot: one hold error. The conversion at +24 ps, 0.3 ps from the code 8 to 9 edge, raised
  T8 23 ps after DONE, as in ``doc/failures/tdc-done-early.rst``. The captured code is right, and no
  change is made.
- tdc at -40 C: the deck stopped with "timestep too small" at the bench's 2 ps step and at its retry at
  1 ps, so these crossings ran at 1.5 ps through ``NUTAP_TDC_STEP_SCALE``. The bench's own retry does not
  recover such a stop, which stays open.
