TAU reset short at the low-rc corners
=====================================

What failed
-----------
The reset (RST high, in which the slicers auto-zero) lasted 0.33 ns at tt and 0.46 ns at ss at 3.0 GHz,
but 0.22 ns at ss with passives at -20% at 5.0 GHz (release decks, ``python3 -m nutap.tau_leaves release``,
schematic, first-cut register and slicers). The resized slicers need at least 0.33 ns at every corner. RST
was a 4-fin inverter, while the resized slicers and PREN's driver put about 1300 fins of gate on it.

Cause
-----
ys recovered through Rys into Cys, both passives, so the reset scaled by 0.64 to 1.44 with them, and DONE
held ys low only for the rc of Cdd.

Fix
---
RST's driver is 64 fins a side, and its gates take the place of Cys. Gate capacitance is larger at the fast
corner and smaller at ss, against Rys, so the recovery varies less than an rc of passives. DONE holds ys low
until the reset has cleared AMP, and RST with GO holds it until PREN has cleared GO, so a restart by an FREF
edge during the pairs is held as well. The edge detector on DONE (Cdd) is gone.

With a 64-fin PMOS as Cys and the 4-fin driver, on the first-cut register and slicers, the reset after
DONE lasted 0.405 ns at tt, 0.466 ns at ss, 0.357 ns at ff and 0.360 ns at ss with passives at -20%, and
a reset after a restart 0.30 ns at tt and 0.35 ns at ss. With the final driver, the register scaled eight
times and the resized slicers (runs ``release_*_main``), the reset after DONE lasts:

+--------------------------+---------------------+
| corner, frequency        | reset after DONE    |
+==========================+=====================+
| tt, 4.0 GHz              | 0.536 ns            |
+--------------------------+---------------------+
| ss, 5.0 GHz              | 0.622 ns            |
+--------------------------+---------------------+
| ff, 5.0 GHz              | 0.466 ns            |
+--------------------------+---------------------+
| ss with passives at -20%,| 0.475 ns            |
| 5.0 GHz                  |                     |
+--------------------------+---------------------+

A longer reset costs the cycle one for one at 3.0 GHz, where the pulse pairs already take about 6.3 T_CKV.
