TAU out of headroom at ss with passives at -20%
===============================================

What failed
-----------
At ss with res_scale and cap_scale at 0.8, 3.0 GHz, nominal TAU and LEAD 4, VC_P stood at 0.349 V after
the pulse pairs and both slicers fired 40 to 100 ps after the snapshot, before the coarse lead-in had
ended. The cycle had no amplify phase, and no LEAD could make it valid.

Cause
-----
Besides (11/8 - phi_CT) T_CKV, each register is discharged in common mode during every PFD reset, for
the time from the trailing set to the reset of both latches. That overlap was 89 to 98 ps at this
corner (64 ps at tt), and with the RT weights of the pairs and the snapshot it added about 0.23 ns at
RT = 8, which used up the rest of the register's headroom.

Fix
---
Not made in the control. The overlap can only shrink as far as the trailing switch still turns fully
on, so the register has to hold it at this corner, where the architecture's sizing rule counts it
among the weighted PFD reset widths (tau-register-headroom).
