TAU slicer azb step on VC
=========================

What failed
-----------
With the slicer's input capacitor raised to 0.9 pF for noise, VC no longer started the cycle at VDD.
In the slicer deck with the register as it was (C0 116.5 fF, 80-fin precharge) VC reached only
0.68 V during AZ and rose to 1.13 V after it, and the slicers did not fire in the first cycle. With
a register scaled to about 1 pF and an 8 times stronger precharge, released 20 ps after AZ fell, VC
still rose to 0.78 V at tt.

Cause
-----
After AZ, x floats, and azb rises by VDD through Cref in series with Cin and the first stage's
gate (about 0.33 pF). Unless the precharge still holds VC, that charge lifts VC by about a third of
VDD on a 1 pF register, and the discharge starts from wherever the precharge switch and the bank
switches, now biased in reverse, let it leak back. During AZ x is held by the first stage, so VC
also carries all of Cin, which the first-cut precharge could not charge within the reset.

Fix
---
PREN must stay low until azb has settled, so the precharge absorbs the whole step. azb reaches 90%
of VDD 0.13 ns after AZ falls through VDD/2 at ss (192-fin pull-up), but the rest still matters:
each slicer's azb rises at its own rate, so whatever reaches VC after PREN is released differs
between the two registers and shifts their ratio. In the slicer deck with a register scaled eight
times, releasing PREN 0.15 ns after AZ left 34.7 ps worst of eight seeds at ss even with a 0.94 ns
reset (run slicer_final1_long), and 0.4 ns after AZ gave 11.6 ps with the 0.47 ns reset (run
slicer_final1_pren). The slicer deck now releases PREN 0.4 ns after AZ (az_early). The FSM's
reset must give the same order, and the precharge must charge Cin as well as the register.
