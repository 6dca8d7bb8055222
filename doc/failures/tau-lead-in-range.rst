TAU lead-in short of the resized register
=========================================

What failed
-----------
After RU went to 125k and the slicer threshold to 0.4 VDD, the closed-loop settling run at tt and
4.1 GHz read LATE on every cycle with LEAD at 63, and every other cycle had no DONE. With LEAD fixed
at 0 (tt, 4.0 GHz, phi = 1/1024) the first slicer fired 3.6 ns after AMP, so at about 44 ps a step
even LEAD 63 left it near 0.8 ns after AMP, past the 0.45 ns window.

Cause
-----
The lead-in discharge resistors in the register scale with RU, so the same lead-in removes 1.25 times
less of ln(VC), while the lower threshold needs ln(1.25) more of it. Together they moved the first
firing about 1.8 ns later in amplify time at tt, more than the whole LEAD range. A LATE cycle also
makes the next one fire later still: at the same LEAD the first cycle after the reset fired 0.3 to
0.6 ns earlier than the cycles that follow a long amplify phase, so a late lead-in does not recover.

A fixed capacitor of 4 fF on xf centred the window at tt, but it made the lead-in 0.7 ns long at ss,
and at 3.0 GHz the next pulse pairs then ran past FREF.

Fix
---
The extra lead-in is in the coarse part, which discharges the registers five times faster than the
fine part: Clc is 2.6 fF (coarse part about 0.15 ns at tt). A longer coarse ramp makes each LEAD
capacitor count for less, so the binary capacitors are 1.9 times the first sizing, from 0.205 fF to
6.56 fF. At tt a LEAD step moves the first firing by about 44 ps, and the windows, read from
transients with LEAD fixed, are about 28 to 35 (phi near 0) and 12 to 20 (phi near 7/8) at 3.0 GHz,
34 to 42 and 20 to 28 at 4.0 GHz, and 44 to 51 and 24 to 32 at 5.0 GHz.

This does not yet hold at ss and ff. At ss and 3.0 GHz (phi near 0) the first cycle after the reset
fired 2.6 ns after AMP at LEAD 20 and 0.22 ns before it at LEAD 56, about 80 ps a step on average,
and any DONE later than about 1.4 ns after FREF left the next pulse pairs past FREF. At ff and
5.0 GHz both phases were EARLY at LEAD 20 and 10. The register discharges less in the pulse pairs
at ss because its time constant grows with the passives while the pairs last a fixed number of
periods, and a lead-in made of the same passives cannot follow that, so LEAD has to cover the spread
between the corners as well as between the frequencies.
