TAU input noise over its allocation
===================================

What failed
-----------
The noise budget at tt estimates the TAU input noise at 8.9 ps rms a reference cycle (kT/C on C0
1.74 ps, slicers 8.76 ps) against an allocation of 1 ps. In the closed loop it gives 2.74 ps of the
2.90 ps total from 10 kHz to 100 MHz at 4 GHz. The total still meets the 5 ps row, but the TAU share
of the jitter budget is exceeded by nearly three times and leaves no room for the ring.

Cause
-----
Each slicer's auto-zero stores the kT/C noise of its input node x, about 14 fF (Cin, Cref and the
first stage's gate). The noise analysis of the slicer during auto-zero gives 0.54 mV rms on x, and
VC couples to x by 0.58 in hold, so the stored threshold moves by 0.94 mV rms referred to VC. At the
crossing in the amplify phase the slope is V_th / tau_A, so a voltage error refers to the TAU input
as tau_S dV / V_th. With tau_S = R_U C0 / 8 = 1.84 ns and V_th = 0.4 VDD at tt, 1 mV on VC is worth
6.6 ps at the input. Both slicers fire in every cycle, so their noise adds in power. The same slope
turns the sqrt(kT/C0) of each register (187 uV) into the 1.74 ps.

Fix
---
The slicer's sampling node is about a hundred times larger: Cin 0.9 pF and Cref 0.54 pF, which keep
the threshold at 0.4 VDD, with the first stage, its switch and azb driver scaled to store the node
in the reset, which needs a longer reset than the FSM gives (tau-slicer-reset-settling). The
register is sized against this load. The noise budget's TAU term is an estimate from simulated
sensitivities and device noise at each corner (noise_tau.estimate): tau_S and the register
capacitance come from a register deck with its slicer, and each slicer stage is counted, which the
first estimate did not do (it took C0 bare and left the second stage out).

From the schematic with the scaled register (signoff sim benches/budget.toml tau_noise at each
corner), the estimate per conversion is:

====== ========= =========== ============ =============== =======
corner registers slicers, x  slicers, x2  slicers, crossing total
====== ========= =========== ============ =============== =======
tt     0.64 ps   0.96 ps     0.46 ps      0.57 ps         1.37 ps
ss     1.02 ps   1.44 ps     0.88 ps      1.07 ps         2.24 ps
ff     0.39 ps   0.63 ps     0.34 ps      0.36 ps         0.89 ps
====== ========= =========== ============ =============== =======

The limit of 2.5 ps holds at all three corners, with least margin at ss (tau_S 2.84 ns, 1.21 pF).
