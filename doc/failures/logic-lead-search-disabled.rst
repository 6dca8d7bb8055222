LEAD search ran with LEAD_SEARCH off
====================================

What failed
-----------

A build with ``LEAD_SEARCH = 0`` and ``LEAD_PRESET = 22`` put LEAD 22 on the pins during reset, and one CKR edge
after the release the LEAD base jumped to 32 and a binary search began. A transistor run started from the
settling run's LEAD would lose that LEAD in its first cycles.

Cause
-----

The sequencer raised the search start at the end of the reset hold whenever a search was pending, without
testing the mode bit. Only the next state depended on the bit, so the search ran inside acquisition. The start
also took priority over the preset load in the same cycle.

Fix
---

The search starts only with the mode bit set. Case ``lead_preset`` of the logic bench starts with the search
off and a LEAD preset of 30, and checks that the base holds 30 over the first 8 cycles, that no search runs and
that the loop locks. The twelve earlier cases, all with the search on, give the same trace as before.
