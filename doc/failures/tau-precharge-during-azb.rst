TAU precharge released during the slicers' azb step
===================================================

What failed
-----------
The slicer deck drove AZ and PREN from ideal sources, with AZ 0.33 ns long and sharp edges, and read 13.3 ps
at tt and 8.6 ps at ff. The deck now copies the FSM's reset chain (ys, Rys, RST's driver and the precharge
section of ``tau_fsm.sp``) once for each pair of slicers, and holds ys low for the time from DONE to AMP's
fall that the release deck gives at each corner. With the reset as it was, eight mismatch seeds then gave
(``python3 -m nutap.tau_leaves slicer``, schematic):

====== ========= ============================= ============ =========================== ============
corner RST (ns)  precharge released after      worst offset run                         CPU (s)
                 RST rises (ns)                (ps)
====== ========= ============================= ============ =========================== ============
tt     0.513     0.720                         4.3          /tmp/slicer/real_tt         545
ss     0.620     0.885                         52.2         /tmp/slicer/real_ss         701
ff     0.433     0.613                         1.9          /tmp/slicer/real_ff         403
====== ========= ============================= ============ =========================== ============

At ss the deck stopped because CMP fell 0.1 ns after AZ rose, and the offsets were read from its table. Seeds
8 and 3 gave +52.2 and -35.0 ps.

Cause
-----
When AZ falls, each slicer's azb rises by VDD, lifts x through Cref by about 0.26 V and kicks VC through Cin
by 25 to 55 mV. The precharge has to absorb that kick before it lets go. PREN was a NOR of RST and rstd, an
RC copy of RST, and the RC neither follows the transistors nor charges fully in a short reset. RST itself
fell over 0.25 ns at tt and 0.3 ns at ss, because the Miller charge of its 64-fin driver held ys at the
driver's threshold, and azb only rises near the end of that slope. At ss PREN began to rise while azb was
still rising, so each register kept whatever part of its own slicer's kick was left at that moment. For seed 8
the two registers started the cycle at 0.7223 and 0.7116 V, and the offset followed that difference in every
seed. At tt more of the kick was absorbed when PREN rose, and seed 8 kept 2.4 mV between P and N (4.3 ps). The
charge on x, taken from x, VC and azb, differs between P and N by less than 0.03 mV (referred to x) from AZ's
fall to the firing, so the auto-zero switches do not leak it away.

Fix
---
PREN is driven from prb, a 4-fin copy of the slicers' azb inverter loaded by 5 fF, through prx, whose 2-fin
pull-down falls slowly. The precharge turns on a few tens of picoseconds after RST rises and lets go only after
the copy of azb has risen and the kick has been absorbed, and the delay follows the transistors. Cfb (4 fF)
from prb back to ys makes RST's fall regenerative, and Rys drops from 65 to 38 kOhm so that RST still falls no
later than before. In the slicer, NS2 has a low threshold, because x2 sits near 0.39 V, where a regular NMOS
barely conducts at ss, and NI3n has 16 fins, so that CMP is below VDD/2 within 0.1 ns of AZ at ss. The TAU
holds 440 transistors.

With the same deck (``python3 -m nutap.tau_leaves slicer --corner C --folder /tmp/slicer/final``, schematic):

====== ========= ============================= ============ ============
corner RST (ns)  precharge released after      worst offset CPU (s)
                 RST rises (ns)                (ps)
====== ========= ============================= ============ ============
tt     0.491     0.677                         1.4          523
ss     0.599     0.854                         13.1         678
ff     0.389     0.528                         2.1          397
====== ========= ============================= ============ ============

At ss the registers now start within 0.3 mV of each other, and the remaining offset is the slicers' own
settling: seeds 8 and 2 give +13.1 and +6.4 ps, the other six 4 ps or less. Seed 8 alone, with the reset
0.1 ns longer at ss (RST 0.707 ns, precharge released after 1.10 ns), gave 1.7 ps, and the first stage's
switch at twice the fins or at low threshold did not change how x settled. NIazp at 384 fins, which lets azb
rise sooner after AZ, gave 8.1 ps at ss (run /tmp/slicer/v17_ss) but lifted CMP to 0.072 V before the firing,
over the deck's 0.1 VDD, and was not kept. The row tau_offset is therefore still missed at ss with RST no
longer than before.

In the release deck (``python3 -m nutap.tau_leaves release``, schematic, runs /tmp/slicer/rel_tt and
/tmp/slicer/final_rel_tt) at tt, 4.0 GHz and LEAD 44, RST is high for 0.482 ns against 0.534 ns and the
precharge lets go 0.669 ns after RST rises against 0.741 ns. The output is unchanged within 0.4 ps, and the first
firing comes 37 ps later at the same LEAD, so the LEAD presets want a check. At ss, 3.0 GHz and LEAD 60 (runs
/tmp/slicer/rel_ss3 and /tmp/slicer/final_rel_ss3) RST is high for 0.604 ns against 0.619 ns, but the precharge
lets go after 0.861 ns against 0.832 ns, and the first whole cycle fires at 1.415 ns against 1.381 ns. Every
second cycle is still lost there, as in tau-late-window. At ff, 4.0 GHz and LEAD 12 (runs /tmp/slicer/rel_ff and
/tmp/slicer/final_rel_ff) RST is high for 0.385 ns against 0.465 ns, the precharge lets go after 0.525 ns
against 0.649 ns, the steady output moves from +42.9 to +44.7 ps and the first firing comes 70 ps later.

The noise budget (``signoff sim benches/budget.toml tau_noise``), an estimate from simulated sensitivities and
device noise on the schematic, gives 1.35 ps at tt, 2.21 ps at ss and 0.87 ps at ff a conversion at the TAU
input.
