TAU unit-node ties: refill speed against break-before-make at ss
================================================================

What failed
-----------
In the register-pair deck (``python3 -m nutap.tau_leaves pair``) at ss and 5.0 GHz, the TAU spacing read
+0.18% of T_CKV and the 1.5 ns spacing -0.03%. The unit nodes were still about 9% of VC short of VC
135 ps after a pair's end, and 0.2% short after 200 ps. Three attempts to refill them sooner each made
things worse:

- ties of lower threshold, with the same fins: +0.32% (slvt) and +0.21% (lvt) at both spacings, against
  +0.14% and +0.11% with regular threshold in the same netlist;
- a faster tie drive (z pull-up 3k instead of 5k, 16-fin stack on t): both spacings +0.12 to +0.20% in
  the pair deck at ss. In the register deck at ss with passives at -20%, the held error went erratic
  by NR, up to -4.5% at NR = 4 (SEL2 alone);
- a turn-off chain skewed for a faster turn-off, and so a slower turn-on: -2.5% at ss, 5.0 GHz. The
  trailing register's 65 ps pulse came out as a runt.

Cause
-----
z, the pseudo-nmos nor of the switch gates, rises once every gate has fallen below about one
threshold. The switches are 192 fins a unit, and at 125 C they still conduct below threshold. A faster
z and t turned the tie on while the switches were still conducting. That is the crowbar of R38, which
the separate drive exists to prevent. A low-threshold tie leaks from VC into the grounded unit nodes
during a pulse at 125 C. The leak depends exponentially on VC, so it is a different fraction in the two
registers. The three-stage switch driver must keep its turn-on and turn-off delays alike: the
trailing pulse is only the PFD reset, and the driver has to reach full swing within it.

Fix
---
Regular-threshold ties of 16 fins a unit, z pulled up by 5k with 4-fin pull-downs, and t pulled down by
an 8-fin stack. The driver chain is 2/1, 6/6 and 24/24 fins a unit (P/N). This gives -0.03% at ss and
5.0 GHz at the wide spacing and -0.02% at 3.0 GHz at both spacings. In the register deck at ss with
passives at -20%, the held residue is 0.37% (first cut 0.40%).

Still open: the TAU spacing at ss and 5.0 GHz reads +0.15%. The refill needs more margin between the
switch's cut-off and the tie's turn-on than the 135 ps gap allows. Possible fixes are a tie drive that
trips on a replica of the switch held further below threshold, or a shorter turn-off chain.
