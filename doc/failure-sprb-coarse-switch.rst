Bank switch capacitance moving the filter corner
================================================

What was seen
-------------

With the transmission gates of the first cut, the filter's corner stepped by
1.15 to 1.58 % across the coarse boundaries at tt, where the bank's DC
resistance steps by only 0.11 to 0.17 %. The codes testbench gave these
steps, and the code table gave the DC ones.

=========  ==============  ==========  ==========
Boundary   Filter corner   DC bank     Difference
=========  ==============  ==========  ==========
31/32      −1.58 %         −0.11 %     1.47 pp
63/64      −1.48 %         −0.13 %     1.35 pp
95/96      −1.15 %         −0.17 %     0.98 pp
=========  ==============  ==========  ==========

Cause
-----

Capacitance on the string's inner nodes delays the current that a bank
delivers to the virtual ground, by the node capacitance times the two
resistances on either side of the node in parallel. The delay adds excess
phase to every integrator, which raises the corner. A closed switch puts its
node on the virtual ground, where it adds nothing, so the delay falls at each
coarse boundary. At the same boundary every fine switch opens, which removes
its on-capacitance from node x. An AC testbench of the bank alone at tt
showed 9.8 ns of delay at code 0, 10.6 ns at code 31 and 5.9 ns at code 32.
That is about 2 pp of corner per degree of bank phase at the corner.

The coarse NMOS was 240/0.15 µm because an LVT device at the 0.81 V common
mode has little overdrive at 1.62 V: its on-resistance at tt changes from
25 Ω to 9 Ω between 1.62 and 1.98 V. Each gate had about 515 fF when closed
and 120 fF when open.

Attempts
--------

A native NMOS (nfet_03v3_nvt, L 0.5 µm) keeps about 0.5 V of overdrive at
every corner, so its resistance changes by about 10 % with the supply, and it
needs no PMOS, n-well or inverter. At 48 µm it has 42 to 59 Ω over the
corners, 98 fF when closed and 20 fF when open.

=======  ====================  ========================  ==========  ==========  ======  ======
Attempt  Coarse switches (µm)  Fine switches (µm)        Worst step  HD3, slow   Supply  Table
=======  ====================  ========================  ==========  ==========  ======  ======
1        native 20/0.5         LVT gates of the first    0.78 pp     −83.6 dBc   68 Ω    0.99 %
                               cut
2        native 20/0.5         native, 1.5 to 24         0.40 pp     −117.0 dBc  41 Ω    0.99 %
3        native 48/0.5         native, 1.5 to 24         0.53 pp     −117.0 dBc  20 Ω    0.47 %
4        native 48, 48, 96     native, 0.75 to 12        0.40 pp     −110.7 dBc  19 Ω    0.44 %
=======  ====================  ========================  ==========  ==========  ======  ======

The worst step is the largest difference between the filter's corner step
and the DC step, over the three boundaries and the corners that were run
(tt only for attempt 1). The supply column is the largest change of the
bank's resistance from 1.62 to 1.98 V at 27 °C, which is found at ss with
high R and C. The table column is the largest departure of the bank's DC
resistance ratio, R(64)/R(t), from the ideal bank's, taken from a hand-made
DC testbench of the sprb cell. (The committed code table is now the filter's
own corner at every code, which departs further, as the README explains.)

Attempt 1 changed only the coarse switches. The boundaries still stepped by
0.71, 0.77 and 0.78 pp more than the DC bank at tt, because the fine gates
(an LVT NMOS and a PMOS in an n-well at x, about 260 fF when all are on)
flip at every boundary.

Attempt 2 held the difference to 0.39, 0.36 and 0.40 pp at tt, slow and
fast. However, three 120 Ω switches in series put the code table 0.99 % from
the ideal bank at code 127.

Attempt 3 widened the coarse switches to 48 µm for the table. That gave
0.47, 0.44 and 0.48 pp, and 0.51, 0.47 and 0.53 pp once the integrators'
phase-lead resistors were in.

Fix
---

The fine switches are native NMOS at about 1 % of their branch (0.75 µm for
branch 0 up to 12 µm for branch 4), so their on-capacitance is 50 fF in all.
The seg0 and seg1 switches are native 48/0.5 µm (12 fingers). The seg2
switch alone joins the path at codes 96 to 127, where the bank is lowest, so
it is 96/0.5 µm (24 fingers) to hold the bank's DC ratio within 0.5 % of the
ideal bank. You will then see these figures on the filter with its phase-lead
resistors:

=========  ===================  ===================  ===================
Boundary   tt                   slow                 fast
=========  ===================  ===================  ===================
31/32      −0.54 %, DC −0.15 %  −0.51 %, DC −0.15 %  −0.57 %, DC −0.17 %
63/64      −0.55 %, DC −0.19 %  −0.51 %, DC −0.17 %  −0.57 %, DC −0.20 %
95/96      −0.33 %, DC −0.15 %  −0.32 %, DC −0.16 %  −0.33 %, DC −0.14 %
Worst      0.39 pp              0.37 pp              0.40 pp
=========  ===================  ===================  ===================

The bank alone gives −113.7, −110.7 and −117.5 dBc of HD3 at tt, slow and
fast. Between 1.62 and 1.98 V at 27 °C its resistance changes by at most
15 Ω at tt, 19 Ω at ss with high R and C, and 12 Ω at ff with low R and C,
over codes 0, 31, 32, 63, 64, 95, 96 and 127.

Some of the remaining difference does not come from the switches. The
binary branches' own poly capacitance and the string's moving midpoint
change the delay at each boundary too.

Note that the native device is a 3.3 V transistor. Its layout needs the
thick-oxide and native implant layers and their spacings, so the bank will
grow when it is drawn.

The figures come from signoff sim runs of the codes and bank_hd3 testbenches
and from hand-made DC and AC testbenches of the sprb cell (1 µA into a, b at
vdd/2), none of them committed. The first cut's figures are from commit
3a541c6 at tt, and the fix's from commit a391509.
