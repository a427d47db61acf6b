Corner crossings
================

The locked corners pair slow transistors with high R and C at -40 C and
fast transistors with low R and C at 105 C. The configuration
bench/crossings/javrel-crossings.toml adds four crossings that the
specification's ranges allow, and ``make crossings`` runs the shortest bench
of every block at each of them with ``signoff sim``, outside CI: opamp_start,
loops, bias, bank_hd3, and the trimmed filter at -40, 27 and 105 C and 1.62,
1.8 and 1.98 V.

=================  =======  ======  ======  ======
Crossing           Process  Supply  Temp    R and C
=================  =======  ======  ======  ======
slow_low_rc        ss       1.62 V  -40 C   low
fast_hot_low_rc    ff       1.62 V  105 C   low
fast_hot_high_rc   ff       1.62 V  105 C   high
slow_hot_high_rc   ss       1.62 V  105 C   high
=================  =======  ======  ======  ======

Every block works at every crossing, and no row is missed. The table gives
the block benches at each crossing's own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - slow_low_rc
     - fast_hot_low_rc
     - fast_hot_high_rc
     - slow_hot_high_rc
   * - Op-amp return to vcm (opamp_return_to_vcm, at most 10 us)
     - 4.61 us
     - 3.48 us
     - 4.27 us
     - 5.06 us
   * - Least DM margin, four op-amps, five codes (at least 45 deg)
     - 60.3 deg
     - 58.1 deg
     - 71.0 deg
     - 70.1 deg
   * - Least CM margin (at least 45 deg)
     - 64.6 deg
     - 65.7 deg
     - 70.5 deg
     - 71.9 deg
   * - Worst op-amp open-loop HD3, 1 Vppd at 50 kHz (no row)
     - -51.5 dBc
     - -53.6 dBc
     - -56.8 dBc
     - -56.7 dBc
   * - vcm settling (vcm_settling, at most 2 us)
     - 0.37 us
     - 0.47 us
     - 0.87 us
     - 0.79 us
   * - Bank HD3, worst of t = 96, 100, 16, 31 (bank_linearity, at most -70 dBc)
     - -108.2 dBc
     - -98.2 dBc
     - -95.2 dBc
     - -114.1 dBc

The trimmed filter depends only on the process and the R and C, so the two
crossings that share them with a locked corner (fast_hot_low_rc with fast,
slow_hot_high_rc with slow) give the same trim as that corner. The two new
dies are these:

.. list-table::
   :header-rows: 1

   * - Crossing
     - f_mid at 27 C, 1.8 V
     - Code
     - Trimmed corner at 27 C, 1.62 to 1.98 V
     - Drift at -40 / 105 C
     - Passband shape, worst
   * - slow_low_rc
     - 619.7 kHz
     - 16
     - 499.2 to 499.4 kHz
     - +2.2 / -3.5%
     - 0.15 dB
   * - fast_hot_high_rc
     - 355.5 kHz
     - 105
     - 498.6 to 499.0 kHz
     - +2.3 / -3.6%
     - 0.25 dB

Both trimmed corners lie within 485 to 515 kHz at 27 C, and the shape within
0.3 dB at every temperature and supply. Note that ``--at`` applies to every
row of the bench, so the trimmed_corner row, whose own points are at 27 C, is
also printed at -40 and 105 C, where the drift takes it out of the window.
That is the drift that the stretch rows of CI report, not a miss of the row,
but it makes ``make crossings`` end in an error after printing every log.
The worst open-loop HD3 of the op-amps, -51.5 dBc at slow_low_rc, leaves the
filter's HD3 far inside its row, because the loop gain at 150 kHz is near
40 dB; the filter's own HD3 was not run at the crossings.

The figures come from one ``make crossings`` on the design of commit
2be4d1d, with INT1 extracted from its layout.
