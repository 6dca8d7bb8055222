TAU edge pulses gated to the start and the snapshot
===================================================

What failed
-----------
The CKV falling-edge pulse (PULSE_F) was first enabled by FREF' and ARMED, and the FREF pulse (PULSE_S)
took its delay from the FREF pin through Rsd in place of an inverter. In release decks
(``python3 -m nutap.tau_leaves release --circuits ...``, phi = 1/1024, schematic) two cycles went wrong:

* At tt and 3.0 GHz with Csd at 2.5 fF, PULSE_S peaked at 0.37 V and the N side of the snapshot never set.
  With Csd at 6 fF tt and ss converted, but at ss with passives at -20% the N side again never set, and
  the TAU stayed in S4 with ARMED high. LATE stayed low, because the snapshot was armed.
* At the same corner and 5.0 GHz with SELDLY set, PULSE_F missed the CKV falling edge after FREF', and the
  P side set one period late. The output read -1.03 to -1.27 ns.

Cause
-----
sdl began to rise with FREF, one gate ahead of FRB, so the pulse was one inverter delay shorter than before,
which the slow transistors and the short rc at that corner did not leave.

FREF' comes from a flop clocked by the CKV rising edge, half a period before the falling edge it selects.
The flop's delay and the pull-down of fdl after it took longer than the 100 ps of that half period at ss.

Fix
---
PULSE_S keeps its inverter (sdi). PULSE_F is enabled from FREF and ARMED, at least 0.375 T_CKV before the
first falling edge the snapshot can use. The set gate of the P side keeps FSEL, so the pulses between FREF
and FREF' set nothing. The release deck at that corner and 5.0 GHz with LEAD 20 then converted every cycle
with an output of -18 ps, and PULSE_F pulsed 4 times a cycle (20 before the gating).
