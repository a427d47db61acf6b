Corner crossings
================

The locked corners pair slow transistors only with high R and C. The
configuration bench/crossings/javrel-crossings.toml adds the crossing of slow
transistors with low R and C (ss, -40 C, 1.62 V, res and cap low) to the
project's configuration, and ``make crossings`` runs the two linearity
testbenches there with ``signoff sim``. It is not part of CI.

At this crossing the die is fast in RC and slow in its switches. The trim
measures f_mid at 653.5 kHz at 27 C and 1.8 V and picks code 8, where the
fine branch switches carry the signal current above all three open
segments.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - Limit
     - Result
   * - bank_hd3 (sprb cell alone, worst of t = 96, 100, 16, 31)
     - hd3_dbc
     - at most -70 dBc
     - -81.4 dBc, at t = 31
   * - hd3 (whole filter, trimmed to code 8)
     - hd3_dbc
     - at most -55 dBc
     - -89.1 dBc

The figures come from ``make crossings`` on the schematic netlists of
commit d4664ed and were not run again since.
