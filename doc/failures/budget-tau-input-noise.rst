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
Open. The allocation needs the threshold noise referred to VC below about 0.1 mV, which a larger
stored node alone would reach only at about 80 times its capacitance. A shorter tau_S or a higher
threshold helps in proportion, but tau_S is set by the registers' headroom rule. The budget reports
the figure as it is until the TAU is changed.
