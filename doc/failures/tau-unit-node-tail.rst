TAU units reused from pair 2 read short in pair 3
=================================================

What failed
-----------
With every cycle of the nominal sweep converting (``python3 -m nutap.tau_leaves sweep --corner tt --base 33
--slope 0 --segment 0``, 4.0 GHz, seed 0, schematic), the error over phi, mean removed, followed the units
that NR selects in pair 3 (% of T_CKV, phi_CT = 1/1024 and 127/1024):

+----+-------------+--------------+--------------+
| NR | selects     | 1/1024       | 127/1024     |
+====+=============+==============+==============+
| 0  |             | -1.98        | -1.90        |
+----+-------------+--------------+--------------+
| 1  | SEL0        | -0.06        | +0.29        |
+----+-------------+--------------+--------------+
| 2  | SEL1        | +0.50        | +1.37        |
+----+-------------+--------------+--------------+
| 3  | SEL0, SEL1  | +2.22        | +2.96        |
+----+-------------+--------------+--------------+
| 4  | SEL2        | -2.04        | -2.09        |
+----+-------------+--------------+--------------+
| 5  | SEL2, SEL0  | -1.31        | -0.82        |
+----+-------------+--------------+--------------+
| 6  | SEL2, SEL1  | -0.41        | +0.40        |
+----+-------------+--------------+--------------+
| 7  | all but 3   | +1.04        | +1.83        |
+----+-------------+--------------+--------------+

The four units on SEL2 weigh right, and each unit on SEL0 or SEL1 reads about 2% of T_CKV short, which is
15 to 20% of its share of pair 3. This is the excess of pair 3 over pair 2 seen in tau-select-droop, and it
dominates the sweep error of 2.96% (offset -1.73%).

Cause
-----
SEL0 and SEL1 are the units of pair 2, and SEL2 is not. After a pulse, a unit node that its switch held at
VSS recharges from VC through RU with a time constant of RU times its capacitance to ground (switch drain,
charge-return PMOS and wire, about 0.3 ns), and pair 3 starts two or three periods later. While the leading
register's pulse runs, the trailing register's unit of the same select still draws this tail from its VC,
so the pair's difference comes out short by a charge that grows with the number of units reused from
pair 2. The static time constants and the register deck's pairs, which start from settled unit nodes, do not
show it. The register deck's static and pulse figures therefore hold while the TAU's pair 3 does not.

Fix
---
Not fixed. The unit nodes must be settled when a pair starts: a wait after pair 2 of about three tail time
constants, a smaller unit-node capacitance to ground, or a switch that returns each unit node to VC at the
end of its pulse. A run of the register deck with pair 2 ahead of the NR pair would show the effect
without the whole TAU.
