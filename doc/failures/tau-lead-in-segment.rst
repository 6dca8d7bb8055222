TAU lead-in window moves within each coarse segment
===================================================

What failed
-----------
The nominal 16-point sweep at 4.0 GHz (``python3 -m nutap.tau_leaves sweep --corner tt,ss``, seed 0, LEAD from
the encoder with base 29 at tt and 43 at ss and the default slope of -16, schematic, lead-in of
tau-lead-in-corners) flagged 9 of 16 cycles at tt and 13 of 16 at ss. At tt the flags were
``-L-L-L-L-L-LLL-L``: every point at phi_CT = 127/1024 went LATE, while the point at 1/1024 of the next
segment, which has a higher phi and the same LEAD, converted.

Cause
-----
The leading register's consumption before the lead-in is (11/8 - phi_CT) T_CKV plus reset widths that grow
with NR. Within a segment it falls by T_CKV/8 at RT = 8, and at the next NR it steps back. Because the
amplify time constant is eight times the snapshot's, the first firing moves later by one whole T_CKV
(250 ps at 4.0 GHz) from phi_CT = 0 to 1/8, then jumps back. That is six codes at 40 to 45 ps a code,
against a window of 5 to 8 codes between EARLY (AMP + 0.1 ns) and LATE (AMP + 0.45 ns). The encoder's
feed-forward is one slope over phi, which falls within a segment where the window rises, so no base and
slope keep every phi of a sweep inside the window. The sawtooth is T_CKV in firing time at every corner, and
at ff it is wider than the window in any number of codes.

Fix
---
The coarse lead-in now ends on the registers' own level (tau-lead-in-corners), which removes the
consumption before the lead-in from the first firing, sawtooth and corner spread alike. The LEAD
feed-forward is then not needed, and the slope register must be 0 (nominal sweeps at tt and ss, LEAD fixed,
no cycle flagged).
