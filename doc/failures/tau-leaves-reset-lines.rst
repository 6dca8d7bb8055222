Register decks lost half of every pair on shared reset lines
============================================================

What failed
-----------
The register-pair deck (``python3 -m nutap.tau_leaves pair --corner ss --frequency 5.0``, schematic) was
run on the register scaled eight times for noise with the larger slicer. Each pair read about half of what
its width difference gives, and the later pairs read less (% of T_CKV, time at RT = 8):

+---------------------+---------+---------+
| pair spacing        | NR = 3  | NR = 4  |
+=====================+=========+=========+
| TAU, two periods    | 47.2    | 35.1    |
+---------------------+---------+---------+
| 1.5 ns              | 31.1    | 19.0    |
+---------------------+---------+---------+

The VC crossings of 0.4 VDD gave the same, so the slicers' thresholds were not the cause. In the bank deck
the weight of pair 1 at NC = 128 read 17.6% of T_CKV above 1/(1 + 128/1024) at ss, and 7.0% at tt.

Cause
-----
One PREN, one CTB and one AZ line each served every register of the deck from a driver sized for the
first cut. With 720-fin precharge gates and slicers of about 260 fins on AZ, the lines took most of a
nanosecond to switch. The precharge was still partly on through pair 1, and AZ was still falling after
the precharge had ended, so the slicer's input capacitor kicked VC up to 0.79 V at tt.

Fix
---
Each register pair (and each single register) has its own PREN, CTB and AZ drivers, sized for the scaled
register and slicer. AZ ends at 0.5 ns, PREN rises at 0.8 ns and pair 1 starts at 1.0 ns, so the kick
has settled before the precharge ends. The same run then read 98.4 and 85.6% at the TAU's spacing and 98.1
and 85.6% at 1.5 ns, and the NR = 3 less NR = 4 difference 12.84 and 12.50% against 12.5%. The register
deck drives its pairs and singles the same way.
