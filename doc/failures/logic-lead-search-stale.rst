LEAD search read results of the old LEAD
========================================

What failed
-----------

In the first logic bench run with the LEAD search in the sequencer, the search in case ``valid_loss`` moved
the base from 32 to 16 and ended on the next reading, which showed neither EARLY nor LATE. The following 35
cycles were all LATE while the tracking servo brought the base back from 16 to 28.

Cause
-----

The search skipped one reading after each change, on the assumption that a base registered at CKR k is
launched at FREF k+1. The LEAD that reaches the TAU passes the feed-forward register in ``rc_encoder`` first,
so a base changed at CKR k is launched at FREF k+2 and its flags are read at CKR k+3. The reading that ended
the search belonged to the old base of 32.

Fix
---

``lead_search`` skips two readings after every change. The search in ``valid_loss`` then went 32, 16, 24, 28
and ended inside the window.
