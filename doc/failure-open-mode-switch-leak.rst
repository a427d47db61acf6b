Open mode switch leaking into the virtual ground
===============================================

What was seen
-------------

At ff, 105 °C and 1.62 V with low R and C, 1 Vppd at 50 kHz and the fast
die trimmed by the procedure (Bessel code 22), the filter's HD3 in Bessel
mode was −50.6 dBc against the −55 dBc of the HD3 row, and −58.6 dBc in
Legendre mode (code 23), with INT1 extracted
(doc/runs/34f7eab-hd3-fast-1v62.log). The same die at the fast corner's
own 1.98 V gave −85.9 dBc (CI run on 6bf1514). The hd3 bench had run each corner at its own
supply only, and the corner crossings had run the block benches but not
the filter's HD3, so neither met the case.

Cause
-----

Each switched sub-array of cell csub reached the virtual ground through
one 40/0.5 µm native NMOS, and a 1/0.5 µm native hold switch tied an idle
sub-array's top plate to the plate node. A native device with 0 V on its
gate is not off once one of its terminals comes within about 0.65 V of the
gate. With the sub-array idle, the open mode switch stood between the
virtual ground (0.81 V at 1.62 V) and a top plate that follows the plate
node. In a DC deck of the single switch at ff and 105 °C, run by hand and
not committed, it conducts 0.4 nA with its plate side 0.06 V below the
virtual ground, 7.7 nA at 0.16 V below and 122 nA at 0.26 V below, a
one-sided exponential current into a node that carries about 20 µA of
signal. At 1.98 V the virtual ground sits at 0.99 V and the same swing
leaks far less.
In Bessel mode INT2 to INT4 each hold two such idle switches, and in
Legendre mode INT1 holds two. The open hold switch of an active sub-array
stood the same way between the plate node and the top plate, which is
then the virtual ground.

Fix
---

Every mode switch and hold switch is a T: two native devices in series,
whose midpoint a 0.42/1 µm PMOS pulls to vdd while the T is open. The
device at the virtual ground then has steady voltages on all its terminals
and a gate 0.8 V below its source, and the outer device leaks from vdd into
the plate node, which the op-amp drives through the phase-lead resistor.
The mode T is two 40/0.5 µm devices, the hold T two 1/0.5 µm devices, and
each PMOS is long so that it passes at most 6 to 18 µA (a DC deck run by
hand, not committed) while a virtual ground still sits near 0 V at
power-up. The closed mode T measures 92 to 150 Ω at tt, slow and fast at
1.62 and 1.98 V (bench mode_switch, row mode_switch_resistance, at most
220 Ω, CI run on 5845a57), and 179.7 Ω at its worst crossing, ss, 105 °C
and 1.62 V with high R and C (``make crossings`` on commit f308d40). In the
same CI run the open switches change the current into the virtual ground by
at most 0.15 nA while the plate node swings ±0.35 V about VDD/2 (fast
corner at 1.62 V).

With INT1 drawn and extracted, the failing case (crossing fast_hot_low_rc
at 1.62 V) gives −88.7 dBc in Bessel mode and −90.1 dBc in Legendre mode,
and the worst of every crossing at either supply is −87.2 dBc (sf, 105 °C,
1.62 V, Bessel), in ``make crossings`` on commit f308d40
(doc/corner-crossings.rst). The hd3 and bessel_hd3 rows now hold at 1.62
and 1.98 V at every corner, and ``make crossings`` runs the filter's HD3 in
both modes at both supplies at every crossing.

Note that the loops bench's HD3 at INT1's virtual grounds, a figure with no
row, reads −47.8 dBc at fast_hot_low_rc now against −57.1 dBc before the
fix (doc/runs/7f6d097-crossings.log). The leak used to put a third harmonic
40 times larger on INT1's output, whose share at the virtual grounds (the
output's, divided by the op-amp's gain of about 230 at 150 kHz) was as
large as the op-amp's own and partly cancelled it. Runs of that bench at
fast_hot_low_rc on the schematic, by hand and not recorded, gave −47.1 to
−47.2 dBc for INT1 with the T switches as drawn, with a 1/0.15 µm pull-up
and with a single hold switch, against −55.6 dBc before the fix, so the
figure is the op-amp's own.
