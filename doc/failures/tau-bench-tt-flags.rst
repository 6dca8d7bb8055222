Tau sweeps at tt outside the LEAD window
========================================

What failed
-----------
With the search deck fixed (tau-bench-search-stop), the tau bench at tt
(``signoff sim benches/sweeps.toml tau --corner tt``, schematic, 2 ps step) found base 22 at 3.0 GHz
(readings ``EEELL--EEE``) and base 38 at 5.0 GHz (``LLLEE--EEE``). Every sweep then flagged cycles, and
two of them lost whole cycles, so the bench gave no figure. Seed 5 was run on its own with the same
deck and base after the bench had stopped. Flags are listed per cycle in the order of the 16 phi
points (E for EARLY, L for LATE), and cycles are counted from 0:

+-----------------+------------------+------------------------------------+-----------------+------------------+
| run             | flags            | lost cycles                        | error (% T_CKV) | offset (% T_CKV) |
+=================+==================+====================================+=================+==================+
| 3.0 GHz nominal | -LLLLLLL-LLL-LLL | no CMP edge in cycles 2, 4, 6,     |                 |                  |
|                 |                  | 10, 14                             |                 |                  |
+-----------------+------------------+------------------------------------+-----------------+------------------+
| 5.0 GHz seed 1  | E-E-E-EEE-E-E-E- |                                    | 9.47            | 3.47             |
+-----------------+------------------+------------------------------------+-----------------+------------------+
| 5.0 GHz seed 2  | -LLLLLL--L-L-L-L | no CMP edge in cycle 6             |                 |                  |
+-----------------+------------------+------------------------------------+-----------------+------------------+
| 5.0 GHz seed 3  | -L-L-LLL-L-L-L-L |                                    | 7.84            | 5.61             |
+-----------------+------------------+------------------------------------+-----------------+------------------+
| 5.0 GHz seed 4  | -L-L-L--E------- |                                    | 16.16           | 1.95             |
+-----------------+------------------+------------------------------------+-----------------+------------------+
| 5.0 GHz seed 5  | EEEEE-EEEEEEEEEE |                                    | 1.00            | 2.60             |
+-----------------+------------------+------------------------------------+-----------------+------------------+

Over the four runs with an output in every cycle (seeds 1, 3, 4 and 5), the error read from the
waveforms is 16.2% and the offset 5.6%. The largest error of each coarse segment (NR 0 to 7) is 4.5,
5.1, 9.5, 7.8, 16.2, 4.5, 5.6 and 5.2%. The cycles flagged EARLY or LATE are part of these figures.

Cause
-----
The base comes from the nominal TAU at phi = 1/1024 and lies 4 codes below the lowest code that goes
EARLY, at the LATE side of a window about 5 codes wide. The feed-forward (slope -16 over the top six
bits of phi) lowers LEAD by 2 codes from phi_CT = 1/1024 to 127/1024 inside each coarse segment. Near
the LATE edge one code moves the first firing by about 150 ps, so in the nominal TAU at 3.0 GHz the
first firing moved from 1.11 ns after FREF in the first cycle to 1.64 ns in the second.

The lost cycles each follow a LATE cycle, but not every LATE cycle is followed by one. In the nominal
TAU at 3.0 GHz the second cycle fired at 1.64 ns and raised DONE 1.79 ns after its FREF edge, long
before the next one, and the third cycle then gave neither a CMP edge nor DONE. Seed 2 at 5.0 GHz lost
its seventh cycle after a sixth that fired at 1.88 ns, but kept its third after a second that fired at
1.79 ns. Why the TAU did not start these cycles was not found.

Mismatch moves the window of each seed by more than the margin. At 5.0 GHz seed 1 fires 0.66 to
0.93 ns after FREF at phi_CT = 1/1024 and reads EARLY there, while seeds 2 and 3 fire 1.26 to 1.88 ns
after FREF and read LATE in most cycles with phi_CT = 127/1024.

Fix
---
Not fixed in the bench, which runs the sequencer's search and the encoder's feed-forward as the logic
does. A window that holds the mismatch of five seeds and the feed-forward step inside a segment is
needed in the TAU's lead-in (tau-lead-in-corners).
