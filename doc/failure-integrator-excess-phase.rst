Integrator excess phase bending the response
=============================================

What was seen
-------------

Normalised to its 1 kHz gain and to its own -3 dB frequency fc, the first cut
stood 0.53 dB above the optimum-L magnitude between 0.1 fc and 0.9 fc at
mid code and tt, against the 0.3 dB of row passband_shape. INT1 alone lagged
the single-pole response with the same DC gain and corner by 1.31, 1.38 and
1.29 deg at 500 kHz at tt, slow and fast, against the 1 deg of row
int1_excess_phase.

Cause
-----

Each integrator lags an ideal one by about f/(beta GBW), where GBW is near
34 MHz and beta, the high-frequency feedback factor C/(C + Cvg), is 0.88 to
0.94. The banks add a delay of their own of about 1.7 ns at mid code, from the
capacitance of their inner nodes. In a leapfrog every such lag raises the Q
of the resonant loops, so the passband rises near the corner.

Fix
---

A resistor Rz in series with each integrating capacitor adds a lead of
2 pi f Rz C. It is sized from Rz C = 1/(2 pi GBW beta) + 1.7 ns, which gives
527, 415, 550 and 749 Ohm for INT1 to INT4 (res_high_po, 2.85 um wide). The
MIM's top plate stays on the virtual ground and Rz runs from its bottom plate
to the output. You will then see a passband deviation of at most 0.19 dB at
codes 0, 31, 64, 96 and 127 at tt and at the trimmed codes at slow and fast,
and an INT1 lag of -0.08, +0.15 and -0.33 deg at tt, slow and fast.

Note that Rz does not scale with the code, so the corner no longer follows
the bank's resistance exactly. At code 127 it is 2.4% below R(64)/R(127)
times the mid-code corner. The code table is therefore the filter's own
corner at every code, not the bank's resistance.

The failing figures and those after the fix come from signoff sim runs of
scratch copies of the codes, loops and INT1 testbenches on the schematic of
commit a391509, none of them committed. The 2.4% is tests/test_trim.py
against the table that `make table` made on commit e843ad9.
