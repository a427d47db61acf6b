vcm decoupling on one rail
==========================

What was seen
-------------

With both MIM capacitors of the vcm divider tied from vcm to vss, the bias
testbench gives a vcm settling time of 1.98 us at the typical corner and
2.42 us at the slow corner, against the 2 us limit.

Cause
-----

The divider source resistance is about 117 kOhm at the typical corner and
126 kOhm at the slow corner, so the 4.1 pF of decoupling plus the 0.3 pF load
forms a time constant of about 0.5 us. A grounded capacitor makes vcm lag the
1 us supply ramp by roughly the ramp slope times that time constant, and the
ramp ends with vcm some 0.4 V low. Working off that error to within 1% takes
several time constants.

Fix
---

Split the decoupling evenly, with one capacitor from vcm to vdd and one from
vcm to vss. The capacitors then form a divider with the same ratio as the
resistors, so vcm follows the ramp from the start and only the small
imbalance from the load on vss has to settle. The bias testbench gives
0.59 us at tt, 0.71 us at slow and 0.47 us at fast. Note that the
capacitor on vdd passes supply noise to vcm at half amplitude, which is what
a reference that tracks vdd/2 should do.

The failing figures come from signoff sim runs of the bias testbench on an earlier cut of the cell, which was not committed. The figures after the fix are those of the signoff run in CI on commit bcec0bf.
