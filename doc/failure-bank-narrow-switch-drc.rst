Narrow bank switch against its own gate bar
===========================================

What was seen
-------------

Once the branch-0 switch became 0.75 um wide, the bank drawn by
``layout/integ_in.tcl`` failed Magic's and KLayout's metal1 spacing rule
(met1.2, 16 markers in each bank) and LVS found node x shorted to
trim_fine[0].

Cause
-----

The script straps the drain stripes with via1 pads at the centre of the
device less a quarter of its width (at least 0.3 um). For a 0.75 um device
that put the drain pad's metal1 against the gate bar below the diffusion,
and the metal2 strap against the gate's via pad.

Fix
---

A switch under 1 um wide has both straps lifted by 0.3 um, its stripes'
metal1 carried up to them, and its gate bar narrowed to 0.14 um beside each
gate; the switches of a row also keep 0.45 um between their guard rings. You
will then see both decks clean and LVS matched (signoff/integ_in.toml in the
CI run of commit 2be4d1d).

The failing figures come from ``signoff run signoff/integ_in.toml --only
drc,lvs`` on an uncommitted state of the script between commits 9b7dd20 and
e843ad9.
