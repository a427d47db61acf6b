MIM plate capacitance counted twice by the extraction
=====================================================

What was seen
-------------

Magic's extraction of the drawn INT1 put 646.4 and 636.6 fF of wiring
capacitance between the top-plate and bottom-plate nets of the two C1
arrays, beside the MIM devices themselves, and 118.5 fF across each Miller
capacitor. C1 came out 4.9% larger than in the schematic, and INT1 alone had
its corner at 282.0 kHz at tt.

Cause
-----

Magic's sky130A technology extracts the capm plane last, so capm shields
nothing in the coupling calculation. The metal4 top plate that covers each
unit's capm is then counted as coupling to the metal3 bottom plate under it.
On silicon the capm layer, tied to the metal4 net, sits between the two
plates, and the kit's cap_mim_m3_1 model already holds their capacitance
through its area and perimeter terms. Every drawn MIM therefore carries its
plate capacitance twice: once in the device and once as a parasitic between
the same two nets.

A lone kit unit shows it alone. Drawn with
`magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1` at w = l and extracted
with the settings that `signoff extract` uses, each unit has this much
capacitance between its plates beside the device:

============  =========================  ===============================
Unit (w = l)  Drawn in integ_in            Between the plates, lone unit
============  =========================  ===============================
12 µm         CMFB sense, 1 a side       13.413 fF
18 µm         Miller, 4 a side           29.223 fF
20.08 µm      C1, 16 a side              36.116 fF
25 µm         CMFB capacitor, 4 units    55.315 fF
============  =========================  ===============================

Note that the generator limits w and l to 30 µm and clamps larger values, so
the 36 µm Miller capacitors and the 50 µm CMFB capacitor of the schematic are
drawn as columns of smaller units. Those drawn units are the ones measured,
and the module refuses a unit that the generator did not draw at the size
asked for.

Fix
---

`integ_in` is signed off on its own netlist through the `extracted` key of
signoff/integ_in.toml and signoff/javrel.toml. `make mim` writes it, and
`make check`, `make function`, `make table`, `make crossings` and
`make model-params` run it first:

1. `signoff extract signoff/integ_in.toml integ_in -D mim=` writes Magic's
   flat netlist with the schematic's net names. The empty variable clears the
   `extracted` key, since signoff extract would otherwise hand back the
   project's netlist.
2. `python3 -m javrel.mim` finds every MIM size in that netlist, extracts a
   lone kit unit of each in Magic, and subtracts one unit's figure per device
   from the capacitor between the device's two nets. Dummy units, with both
   plates on one net, are skipped.
3. The result goes to build/extracted-mim/integ_in.spice, and Magic's own
   netlist is kept beside it as magic.spice.

The module fails where a capacitor line cannot be read, where a MIM has no
capacitor between its nets, and where more would be removed than the
extraction holds. tests/test_mim.py checks these cases and that a lone
unit's corrected netlist keeps its device with nothing left between its
plates.

On the layout committed before the Bessel sub-arrays, these amounts are
removed:

=====================  ==========  =============  ==========  =========
Net pair               Extracted   Units removed  Removed     Left
=====================  ==========  =============  ==========  =========
platep, vgn (C1)       646.440 fF  16 x 20.08 µm  577.862 fF  68.578 fF
platen, vgp (C1)       636.600 fF  16 x 20.08 µm  577.862 fF  58.738 fF
oap, xamp_zp (Miller)  118.500 fF  4 x 18 µm      116.893 fF  1.607 fF
oan, xamp_zn (Miller)  118.500 fF  4 x 18 µm      116.893 fF  1.607 fF
xamp_cm1, vss (CMFB)   233.530 fF  4 x 25 µm      221.262 fF  12.268 fF
oap, xamp_mid (sense)  14.900 fF   1 x 12 µm      13.413 fF   1.487 fF
oan, xamp_mid (sense)  14.742 fF   1 x 12 µm      13.413 fF   1.329 fF
=====================  ==========  =============  ==========  =========

That is 1637.6 fF of the 8016.4 fF that Magic extracts, which leaves
6378.8 fF of wiring capacitance. What is left between the C1 plates is what
the arrays and their routing add beyond their lone units. You will then
see INT1 alone at 294.5 kHz at tt in place of 282.0 kHz, with an excess phase
of 0.543 deg at 500 kHz (0.528 deg before).

The redrawn INT1 adds the two Bessel sub-arrays, eight 18.94 µm units a
side. A lone unit of that size holds 32.248 fF between its plates, so
257.987 fF comes off each sub-array (286.100 fF extracted between platen
and its sub-array's top plate, 282.850 fF on the p side). In all,
2153.6 fF is removed from that drawing (``make mim`` on commit 6bf1514).
The code table (commit 715c762) and the model's parameter files (commit
6bf1514) were remade on the corrected netlist.

All figures come from `make mim`, `signoff run -j 2 signoff/integ_in.toml`
(SIGNOFF PASS), `signoff sim signoff/integ_in.toml int1_phase --corner tt`
with and without `-D mim=`, and `javrel.mim.lone_unit` for the 18.68 µm
unit. They ran on a copy of commit ac1080d whose spice/integ_in.spice and
bench/int1_phase.spice were those of commit cf60615, because the committed
layout does not yet hold the Bessel sub-arrays. None of these runs is
committed.
