Common-mode loop through the tail current source
================================================

What was seen
-------------

The first op-amp had fixed PMOS current-source loads on the first stage and
the CMFB sinks on the first-stage outputs. In the loops testbench at the
typical corner the common-mode loop gain of INT1 and INT4 started at -180 deg
at DC (43 dB and 37 dB), while INT2 and INT3 started at 0 deg, so the bench
reported no margin for the two integrators with a resistive feedback bank.

Cause
-----

INT1 and INT4 feed their output common mode back to their own inputs through
the feedback bank, with a factor of about 0.5. A rise of the input common mode
raises the tail node, and the finite output resistance of the tail transistor
(in or near triode at 0.3 V) turns that into more current in both input
transistors. With high-impedance first-stage outputs and the gain of the
second stage, this inner loop has a gain above one, so the plant seen from
the cmo-cmc break changes sign.

Fix
---

Make the first-stage common-mode impedance low. The loads are now split into
a fixed part (MLF1, MLF2) and a small PMOS (MLD1, MLD2) whose gate is the
midpoint of two 500 kOhm resistors across the first-stage outputs. For the
common mode that small device is a diode, and the second-stage drivers M3 and
M4 copy its current. The inner loop gain falls well below one, and every
integrator now shows a common-mode loop gain that starts at 0 deg.

The figures come from signoff sim runs of the loops testbench on an earlier cut of the op-amp, which was not committed.
