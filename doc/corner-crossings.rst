Corner crossings
================

The locked corners pair slow transistors with high R and C at -40 C and
fast transistors with low R and C at 105 C. The configuration
bench/crossings/javrel-crossings.toml adds six crossings that the
specification's ranges allow, and ``make crossings`` runs the shortest bench
of every block at each of them with ``signoff sim``, outside CI: opamp_start,
loops, bias, bank_hd3, mode_switch, the filter's HD3 in both modes at 1.62
and 1.98 V, and the trimmed filter (both modes) at -40, 27 and 105 C and
1.62, 1.8 and 1.98 V.

=================  =======  ======  ======  ======
Crossing           Process  Supply  Temp    R and C
=================  =======  ======  ======  ======
slow_low_rc        ss       1.62 V  -40 C   low
fast_hot_low_rc    ff       1.62 V  105 C   low
fast_hot_high_rc   ff       1.62 V  105 C   high
slow_hot_high_rc   ss       1.62 V  105 C   high
sf_hot             sf       1.98 V  105 C   low
fs_hot             fs       1.98 V  105 C   low
=================  =======  ======  ======  ======

The last two skew the NMOS against the PMOS. The kit moves the native
switches' threshold by about 58 mV at sf and fs, in opposite directions,
against 27 mV at ss and ff, and no locked corner runs it. Every block works
at every crossing, and no row is missed at its own conditions. The table
gives the block benches at each crossing's own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - slow_low_rc
     - fast_hot_low_rc
     - fast_hot_high_rc
     - slow_hot_high_rc
     - sf_hot
     - fs_hot
   * - Op-amp return to vcm (at most 10 us)
     - 4.61 us
     - 3.48 us
     - 4.27 us
     - 5.06 us
     - 4.64 us
     - 6.02 us
   * - Least DM margin, four op-amps, five codes (at least 45 deg)
     - 59.0 deg
     - 56.7 deg
     - 69.5 deg
     - 68.5 deg
     - 56.1 deg
     - 56.3 deg
   * - Least CM margin (at least 45 deg)
     - 64.4 deg
     - 65.2 deg
     - 69.8 deg
     - 71.3 deg
     - 62.6 deg
     - 61.0 deg
   * - Worst op-amp HD3 at its virtual grounds, 1 Vppd at 50 kHz (no row)
     - -51.5 dBc
     - -47.8 dBc
     - -48.0 dBc
     - -56.5 dBc
     - -55.2 dBc
     - -55.2 dBc
   * - vcm settling (at most 2 us)
     - 0.37 us
     - 0.47 us
     - 0.87 us
     - 0.79 us
     - 0.44 us
     - 0.44 us
   * - Bank HD3, worst of t = 96, 100, 16, 31 (at most -70 dBc)
     - -108.2 dBc
     - -98.2 dBc
     - -95.2 dBc
     - -114.1 dBc
     - -116.8 dBc
     - -112.2 dBc
   * - Closed mode T, 1.62 and 1.98 V (at most 220 Ohm)
     - 103, 92 Ohm
     - 150, 140 Ohm
     - 151, 141 Ohm
     - 180, 165 Ohm
     - 153, 142 Ohm
     - 176, 161 Ohm
   * - Filter HD3, Legendre, 1.62 and 1.98 V (at most -55 dBc)
     - -93.3, -99.4 dBc
     - -90.1, -97.4 dBc
     - -90.9, -94.3 dBc
     - -92.3, -94.6 dBc
     - -88.7, -97.4 dBc
     - -94.1, -97.3 dBc
   * - Filter HD3, Bessel, 1.62 and 1.98 V (at most -55 dBc)
     - -93.8, -100.0 dBc
     - -88.7, -97.7 dBc
     - -88.6, -94.4 dBc
     - -92.3, -94.8 dBc
     - -87.2, -97.6 dBc
     - -94.2, -97.7 dBc
   * - Trimmed corner at 27 C, 1.62 to 1.98 V (485 to 515 kHz)
     - 500.5 to 500.8 kHz
     - 500.2 to 500.4 kHz
     - 500.9 to 501.4 kHz
     - 498.2 to 498.7 kHz
     - 498.1 to 499.1 kHz
     - 499.4 to 499.5 kHz
   * - Bessel trimmed corner at 27 C (485 to 515 kHz)
     - 500.6 to 501.0 kHz
     - 500.8 to 501.3 kHz
     - 498.9 to 499.2 kHz
     - 496.6 to 496.8 kHz
     - 501.1 to 501.6 kHz
     - 501.6 to 502.1 kHz
   * - Passband shape, -40 to 105 C (at most 0.3 dB)
     - 0.19 dB
     - 0.20 dB
     - 0.21 dB
     - 0.20 dB
     - 0.19 dB
     - 0.19 dB
   * - Bessel group-delay variation, -40 to 105 C (at most 5%)
     - 2.1%
     - 2.1%
     - 4.0%
     - 3.9%
     - 2.1%
     - 2.1%

The native switches' threshold shift does nothing measurable to the filter.
sf_hot and fs_hot move it in opposite directions, and their mid-code corners
at 27 C and 1.8 V are 614.56 and 614.46 kHz, both trimmed with code 18.
The difference from the fast crossing's 605.5 kHz comes from the op-amps'
other transistors, not from the switches. The Bessel shape stays within
0.04 dB of the ideal at every crossing.

The filter's HD3 is worst at 1.62 V and 105 C with fast or sf transistors,
where an open native switch leaks most, and stays 32 dB inside its row
there in both modes (doc/failure-open-mode-switch-leak.rst). The op-amps'
own HD3, taken at their virtual grounds while the filter passes 1 Vppd, is
-47.8 dBc at worst (INT1 at fast_hot_low_rc), and the loop gain of near
40 dB at 150 kHz takes it to the filter's -88 to -90 dBc there.

Note that ``--at`` applies to every row of the bench, so the trimmed_corner
rows, whose own points are at 27 C, are also printed at -40 and 105 C, where
the drift (+1.9 to +2.3% and -3.4 to -3.6%) takes them out of the window.
That is the drift that the stretch rows of CI report, not a miss of a row,
but it makes ``make crossings`` end in an error after printing every log.
The stopband shape, a stretch row, is 0.17 to 0.76 dB.

The figures come from one ``make crossings`` on commit f308d40, with INT1
extracted from its layout and corrected by ``make mim``, recorded in
doc/runs/f308d40-crossings.log and doc/runs/f308d40-crossings.csv. It took
24.6 minutes on 8 cores.
