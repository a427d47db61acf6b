Circuit faults voided by the corrected extraction
=================================================

What was seen
-------------

In the CI run on commit 6bf1514 every row was met, but both circuit faults
failed to be caught: with the CMFB sense swapped or the bank's branches
swapped, every run of the faulted copy stopped with "build/extracted-mim/
integ_in.spice is not an extraction of this cell", so no row went from pass
to fail.

Cause
-----

Both faults patch a leaf schematic (the op-amp or the bank) that the drawn
INT1 also holds. INT1 is signed off on the project's own netlist through
signoff's `extracted` key, which must match the cell's schematic. Once the
schematic is patched and the layout is not, no run with the extracted INT1
can start. Before the key was used, signoff extracted the layout itself and
did not compare, so the patched op-amps of INT2 to INT4 failed the row.

Fix
---

Each circuit fault is now a [[fault]] with a command: it runs its bench at
tt with every cell as its schematic (`signoff sim ... --schematic`), so the
patched cell is simulated in all four integrators, and the fault must print
the failed row. On commit 5f5b481, `signoff run signoff/javrel.toml --only
faults` caught both in 185 s: the CMFB fault leaves cm_loop_stability with
no margin to measure, and the swapped branches raise trim_step_model to
11.08%. The dropped-via fault of the layout still fails LVS of integ_in.
