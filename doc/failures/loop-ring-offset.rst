Ring frequency in the transistor run
====================================

What failed
-----------

At tt the ring of the transistor run, started at the FINE code that the settling run locked with
(band 51, FINE 516), ran 6300 ppm slow against the behavioural oscillator fitted to the dco bench. That
is 25 ps of phase a reference cycle, ten TDC LSB, so the run could not start in lock and the code would
have left the TDC's range within a cycle.

Cause
-----

Most of it is the time step. The transistor run integrates with a 4 ps maximum step against 2 ps in
the dco bench, and the same warm-up read -6300 ppm at 4 ps, -3800 ppm at 3 ps and -1600 ppm at
1.5 ps. The rest comes from the loads on CKV and CKOUT in the loop (clock inputs of tau, counter and
refbuf, output buffer and serializer load), which the dco bench models only in part.

Fix
---

The transistor run reads the ring's period from a warm-up of 1.5 ns with FREF held low, moves FINE and
the integrator by the frequency difference over the fitted FINE step (39 codes at tt, 17 at ss), and
then reads the ring's phase from a second warm-up at the new code. The bench prints the offset as
``ring_offset_ppm``. Over the six cycles before the first valid code the placed phase then held within
0.1 ps in a run at 3 ps, and moved by 5 ps at 4 ps, where the fitted FINE step is further from the
ring's own.
