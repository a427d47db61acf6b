Bessel set missing the shared code at the fast corner
=====================================================

What was seen
-------------

With the Bessel capacitors at exactly g × 8.376 pF, the scale of the
Legendre set, the Bessel corner with the Legendre code lay +0.76% from the
Legendre corner at tt, +0.42% at slow and +1.34% at fast (trimmed bench at
27 °C and 1.8 V, extracted and corrected INT1, commit 09f85a5). The fast
corner missed the 1% that lets one code serve both modes.

Cause
-----

The phase-lead resistors are sized for the Legendre capacitors, so in Bessel
mode, where C2 to C4 shrink to 0.22 to 0.55 of their Legendre values, the
lead no longer cancels the op-amps' lag. The remaining excess phase raises
the Bessel corner, most at fast, where the lag is largest against the
corner.

Fix
---

The whole Bessel set is scaled by 1.0085 (spice/integ.spice and
spice/integ_in.spice, and the sub-array unit of 18.94 µm in the layout's
unit table). The shared code then lands the Bessel corner −0.13, −0.46 and
+0.46% from the Legendre corner at tt, slow and fast (commit f09b889). Both
runs are recorded in doc/runs/f09b889-bessel-scale.csv. Each mode is still
trimmed with its own code.
