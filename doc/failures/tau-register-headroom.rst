TAU register headroom at the jointly worst case
===============================================

What failed
-----------
With RU at 100k and the slicer threshold at VDD/2, eq. 17 of the TAU paper held only 0.79 times over
at ss with passives at -20% and T_CKV = 340 ps, with a 50 ps PFD reset and the register's own
common-mode discharge per pulse counted. The PFD reset overlap measured at that corner is 98 ps
(tau-low-rc-headroom), which leaves less still.

Cause
-----
At every pulse end the selected unit nodes refill from VC through their resistors. With the balance
dummies, the unit wire and the gb overlap on each node, one short pulse at RT = 8 discharges VC by
about 8% of tau_S beyond its width at the pin (86 ps at ss with passives at -20%, 111 ps at tt, for
RU = 100k). Eq. 17 weighs it with the PFD reset by 26/8.

Fix
---
The slicer threshold is set by its capacitor ratio to 0.4 VDD at every corner, so ln(VDD/V_th) is
0.92 instead of 0.69, and RU is 125k with C0 unchanged at 118 fF (tau_S = 2.0 ns at tt). With the
98 ps reset overlap the headroom is 1.2 at ss with passives at -20% and 1.4 at tt.
