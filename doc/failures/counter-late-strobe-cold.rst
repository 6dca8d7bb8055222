Counter late strobe at ss and -40 C
===================================

What failed
-----------

At ss transistors with -40 C, 0.665 V and passives at +20%, the counter testbench found wrong or unstable
counts at every frequency: 2 at 3 GHz, 1 at 5 GHz, 1 at 8 GHz and 2 in the 4 GHz power run. At 3 and
4 GHz the capture after the carry through all eight bits read 128 instead of 0. At 5 GHz COUNT7 sat at
0.49 V at the read.

Cause
-----

The latches of bits 4 to 7 closed too soon after bit 7 switched. The 3 GHz deck of the testbench was run
to 11 ns with its internal nodes written out. Counted from the CKV edge that launches the CKR fall, qb7
and the late strobe enb crossed half swing at these times:

.. list-table::
   :header-rows: 1

   * - corner
     - qb7 switches (ps)
     - late latches close (ps)
     - latch node m7 after the close (V)
   * - tt
     - 192
     - 220
     - 0.52
   * - ss
     - 261
     - 289
     - 0.39
   * - ff
     - 144
     - 171
     - 0.68
   * - ss, -40 C
     - 234
     - 254
     - 0.32

A 1-fin latch needs about 35 ps after qb7 switches to pass half swing. The 700 nm pull-down that delays
the late strobe speeds up more than the short-channel ripple when cooled, so the 28 ps of margin at tt and
ss fell to 20 ps at ss and -40 C, and the latch node was left below its threshold.

Fix
---

Delaying the one late strobe by two 1-fin l=42n inverters after the 700 nm pull-down cured ss and -40 C,
but a second 8 GHz run, whose count is 255 after the launching edge so that the next edge carries through
all eight bits while the latches close, then held COUNT4 at half the supply at every read at ff, 125 C
and 0.665 V (9 errors). The inverters also loaded r4, which slowed the strobe of every late bit. The same
run with the original strobe reads right there. At ss (125 C) it reads 2 errors with the original strobe
too, because the ripple from bit 4 to bit 7 and the latch write outlast one 8 GHz period, which the ss
oscillator (5.6 GHz at most) never reaches. A run at 5.6 GHz reads no error there.

The late latches are therefore split. Bits 4 and 5, which settle two stage delays before bit 7, keep the
original strobe. Bits 6 and 7 take their strobe from enbb through two 1-fin l=42n inverters and a 1-fin
inverter for the NMOS gate, so r4 carries no more load than before. In the 3 GHz deck at ss and -40 C
bits 4 and 5 now close 83 ps after qb5 switches and bits 6 and 7 close 43 ps (PMOS) and 52 ps (NMOS)
after qb7, and the latch node m7 reaches 0.65 V. In the 8 GHz run above at ff and 125 C, the capture
after the carry reads 255. The counter holds 148 transistors. The testbench keeps the second 8 GHz run
as ``errors_8ghz_next``.
