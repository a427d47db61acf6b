Design review
=============

The plan was reviewed against the specification before design work began,
and a second reading of the plan added three cases (S1 to S3). A review of
the first cut on transistors added R6 to R12, and the work on the
real-number model added M1 to M4. The review of the corners, the drawn core
and the model added R13 to R21, the review of the Bessel mode R22, and the review of the second version's plan
V1 to V5, whose results come from the CI run on a clean clone of commit
6bf1514 (doc/runs/6bf1514-ci.csv). Each finding below is a
failing case, with its severity, the fix that the design carries, and the
bench or test that covers it. The results column gives the figures of one
`.ci/run` on a clean clone of commit 2be4d1d, at the corners tt, slow and fast
in that order, unless it names another run. In that run INT1 is the cell
extracted from its layout (capacitance only) and INT2 to INT4 and the bias
cell are schematics with estimated wire loads. The datasheet's runs on
commit ff06e25 (doc/runs/), with the same circuits, give the same figures to
the digits shown for the rows compared (start-up, loop margins, trimmed
corner, table error, HD3 and bank HD3); the rest were not compared.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - At ss, -40 C and 1.62 V a closed series switch on a node that swings
       with the signal modulates its on-resistance and sets HD3 near
       -53 dBc.
     - high
     - The string runs b, three segments, parallel bank, 18 kOhm, a. The
       thermometer code bypasses segments from the b end, so a closed
       series switch sits at the virtual ground. The switches are native
       NMOS with about 0.5 V of overdrive at every corner.
     - Row bank_linearity (bench bank_hd3, codes 96, 100, 16 and 31, at
       most -70 dBc) and row hd3. Bank HD3 -113.7, -110.6 and -117.3 dBc;
       filter HD3 -95.7, -90.1 and -97.3 dBc.
   * - R2
     - While the supply ramps the outputs and the virtual grounds of INT2 to
       INT4 sit at 0 V. The NMOS input pairs are off and the all-low state
       can hold by itself.
     - high
     - The op-amp's common-mode correction acts directly on the first-stage
       outputs, so it leaves the all-low state without help. The function
       bench holds the input at 0 V until the ramp has ended.
     - Row opamp_return_to_vcm (bench opamp_start, the op-amp in the
       product's INT4 cell, at most 10 us) and row startup. Op-amp return
       5.2, 5.7 and 4.6 us; filter start-up 6.5, 8.7 and 5.4 us; whole-filter
       return from every output at 0 V (row filter_return_to_vcm) 5.1, 5.6
       and 4.9 us.
   * - R3
     - The CMFB loop closes inside the op-amp, so a probe at the signal
       ports can't break it, and a CMFB fault would pass.
     - high
     - The op-amp brings the CMFB amplifier's output out on cmo and the
       node that it drives in on cmc, and the integrators bring both out.
     - Row cm_loop_stability (bench loops) and the planted fault
       cmfb_sense_swapped, which fails it in the same run. Least CM margin
       66.9, 68.4 and 62.9 deg.
   * - R4
     - A0 of 70 dB at 240 uA into 10 to 18 kOhm per side is out of reach at
       the slow corner, and INT4 lacked second-stage gm for its 2 pF load.
     - medium
     - A0 of at least 50 dB into the integrator's own load, 300 uA per
       op-amp, about 1.2 mS of second-stage gm in INT4.
     - Bench loops prints A0 and GBW of every op-amp at every code. At mid
       code A0 is at least 57.9, 56.8 and 56.4 dB, GBW at least 33.9, 34.2
       and 32.4 MHz; supply current 1.147 mA at tt.
   * - R5
     - The HD3 budget divided the op-amp's distortion by an open-loop gain
       of 44 dB, where the loop gain at 150 kHz is 26 to 39 dB.
     - medium
     - The budget uses the op-amp's open-loop HD3 into its load divided by
       the loop gain at 150 kHz.
     - Bench loops prints both. At mid code the loop gain at 150 kHz is at
       least 39.5, 39.0 and 39.5 dB (INT1), and the open-loop HD3 at
       1 Vppd and 50 kHz, taken from each op-amp's input error, is at worst
       -57.0, -54.7 and -55.7 dBc; filter HD3 as for R1.
   * - S1
     - Slow transistors with low R and C at -40 C and 1.62 V trim to about
       t = 16, where the branch switch sits above 24 kOhm of open segments
       and swings about 120 mV.
     - high
     - The switches are sized for the bank's HD3 at t = 16 and 31 as well,
       and bench bank_hd3 runs those codes at every corner.
     - Row bank_linearity at t = 16 and 31 (figures as for R1), and the
       crossing slow_low_rc of ``make crossings`` (doc/corner-crossings.rst).
   * - S2
     - The loops bench built its integrators from the schematic op-amp, so
       the drawn INT1's wiring capacitance would never be judged.
     - medium
     - The loops bench instantiates the product's cells, and INT1 is the
       extracted cell, broken at its ports.
     - Bench loops, figures as for R3 and R4.
   * - S3
     - The top-level vcm pin comes from a divider of about 117 kOhm. A user
       who resets an ADC sampling capacitor to it moves the common mode of
       all four CMFB loops.
     - medium
     - vcm is a monitor output that must not be loaded, as the port table
       states.
     - Port table in the README and the datasheet's pin table and its
       section on vcm and the input common mode.
   * - R6
     - The trim table was the bank's DC resistance, and the filter's corner
       departed from it by up to 2.1%, so a die trimmed near a coarse
       boundary landed about 2% off before the other terms of the budget.
     - high
     - The table is the filter's own -3 dB frequency at every code at tt,
       27 C and 1.8 V over its mid-code value, made by ``make table``
       through signoff sim with the extracted INT1, and the procedure picks
       the code whose f(t)/f(64) lies nearest to 500 kHz / f_mid.
     - Row table_error (bench table, every fourth code and both sides of
       each boundary, at 27 C and 1.8 V, at most 0.4%): 0.0001, 0.22 and
       0.30%. Row trimmed_corner 500.6 to 500.9, 501.5 to 501.9 and 499.7
       to 499.8 kHz over 1.62 to 1.98 V.
   * - R7
     - The 240/0.15 um coarse switches put about 1.4 pF per bank on the
       string, so the coarse-boundary steps, the table and the shape were
       off. The passband stood 0.53 to 0.68 dB above the optimum-L
       magnitude.
     - high
     - Every switch is a native NMOS (nfet_03v3_nvt, L 0.5 um) with no PMOS
       or inverter, and a resistor in series with each integrating
       capacitor cancels the integrators' excess phase
       (doc/failure-sprb-coarse-switch.rst,
       doc/failure-integrator-excess-phase.rst).
     - Row boundary_step_excess (bench codes, at most 0.5 points): 0.40,
       0.39 and 0.42. Row passband_shape (bench trimmed, at -40, 27 and
       105 C and 1.62 to 1.98 V, at most 0.3 dB): at worst 0.13, 0.25 and
       0.16 dB. Row int1_excess_phase (signoff/integ_in.toml, at most
       1 deg): 0.53, 0.36 and 0.75 deg on the extracted cell.
   * - R8
     - Loop stability was shown at mid code only, on a bench that rebuilt
       the integrators by hand.
     - medium
     - The loops bench instantiates the whole filter from the product's
       cells, with vcm and bias from the bias cell, and breaks each
       op-amp's loops in place at codes 0, 31, 64, 96 and 127.
     - Rows dm_loop_stability and cm_loop_stability: least DM margin 65.5,
       70.1 and 58.1 deg (INT4 at t = 96 at tt and fast), least CM margin
       as for R3.
   * - R9
     - The MIM's metal3 bottom plate sat on the virtual grounds.
     - medium
     - The top plate (c0) is on the virtual ground in every integrator,
       drawn so in the C1 pair; the bottom plate runs through the
       phase-lead resistor to the output. INT2 to INT4 carry an estimate of
       the bottom plate's capacitance to substrate on that node.
     - LVS of integ_in (signoff/integ_in.toml) matches the top plate to the
       virtual ground. The extraction in that run gives 216 and 210 fF from
       the two C1 bottom plates to substrate, against the 136 fF that the
       schematic estimate had, and 646 and 637 fF between each top and
       bottom plate beyond the MIM model's own (see the README).
   * - R10
     - The corner crossings were incomplete and stale.
     - medium
     - ``make crossings`` runs opamp_start, loops, bias, bank_hd3 and
       trimmed at four crossings.
     - doc/corner-crossings.rst.
   * - R11
     - The loops could not be broken in the product's integrators.
     - high
     - integ and integ_in bring out the op-amp's outputs beside the
       network's outputs and cmo beside cmc; the top joins them by wires.
     - Bench loops, on the extracted INT1 and the schematic INT2 to INT4.
   * - R12
     - Listing the drawn op-amp on its own would hide the CMFB fault.
     - high
     - Only integ_in is listed as drawn; the op-amp is a subcell of its
       layout.
     - The planted fault cmfb_sense_swapped fails cm_loop_stability
       through INT2 to INT4 in the same run (check faults passed).

   * - M1
     - A model with one RK4 step of 2 ns stopped on every corner's
       parameter file, because the banks' lag falls to 0.29 to 0.47 ns at
       code 127.
     - high
     - The model divides its step into 2 or 4 RK4 steps at the codes that
       need it (doc/failure-model-rk4-step.rst).
     - ``make model-tb`` on the tt, slow and fast files in CI, and rows
       model_agreement and trim_step_model through the model bench.
   * - M2
     - The model bench fits C and Rz of each integrator to its response at
       500 kHz at mid code, so agreement at t = 64 alone would be near
       circular.
     - medium
     - The agreement row takes the worst of t = 0, 64 and 127, where the
       banks' resistance and lag differ by a factor of 2.3 and 9 from mid
       code, and the transistor filter is simulated whole, not from the
       fitted blocks.
     - Row model_agreement: 0.12, 0.05 and 0.32% in the CI run on commit
       d42d2d7.
   * - M3
     - Standing alone in the model bench, INT2 and INT3 have no DC
       feedback, so their operating point holds only by the symmetry of
       the schematic, and a mismatch sample could rail them.
     - low
     - None: the model rows run without mismatch samples. The fitted A0 of
       INT2 and INT3 equals INT4's, which has DC feedback.
     - Model bench output (A0 per integrator) in every sign-off run.
   * - M4
     - A model fault in the bank (two binary branches swapped) must move a
       figure of the model.
     - medium
     - tests/faults/swapped_branch.patch swaps the unit counts of the
       trim_fine[3] and trim_fine[4] branches.
     - Its [[fault]] fails trim_step_model: 11.08 to 11.15% at tt, slow
       and fast in the CI run on commit d42d2d7.

   * - R13
     - At the slow corner the op-amp loses its gain above an input common
       mode of about 0.95 V, because the first-stage load's diode leaves
       the input pair under 100 mV from triode. The datasheet gave the
       limit on the wrong side.
     - high
     - Not fixed in this version. The op-amp's first stage and the
       bias cell are redesigned with power-down. The datasheet now tells
       you to keep the input common mode at VDD/2, and says that gain is
       lost above about 0.95 V at the slow corner.
     - Open. Listed in signoff/pending as input_range.
   * - R14
     - Magic's extraction counts the metal4 over every MIM as coupling to
       its metal3 plate, so each drawn MIM carried its plate capacitance
       twice (about 578 fF on each C1).
     - high
     - ``make mim`` extracts a lone kit unit of every drawn MIM size in the
       build and removes one unit's figure per device from Magic's netlist;
       integ_in is signed off on that netlist through signoff's
       ``extracted`` key (doc/failure-mim-plate-double-count.rst). The
       code table and the model's parameters were remade on it.
     - tests/test_mim.py (lone unit keeps its device with nothing between
       its plates; garbled and missing extractions fail). Every row of the CI run on commit 6bf1514 is met on the corrected netlist, which removes 2153.6 fF of Magic's extraction of the redrawn INT1. On the previous drawing INT1 alone moved from 282.0 to 294.5 kHz at tt.
   * - R15
     - Bias cascodes and the CMFB tail sit within 33 to 40 mV of triode at
       the slow corner.
     - medium
     - Not fixed in this version; it comes with the op-amp's and the bias
       cell's redesign.
     - Open. Listed in signoff/pending as input_range.
   * - R16
     - The layout script placed and routed by search and repeated its
       primitives four times.
     - medium
     - One set of drawing helpers (on_grid, rect, via, stack, pin, place)
       serves the op-amp, the banks, the C1 array and the top. The bank's
       switch-placement search, tap search and left-edge track assigner
       are replaced by fixed coordinate and track tables. The generic row
       drawer of the op-amp (opamp_mos_row) is still there, and the script
       is 1,907 lines, so it is not yet short.
     - make layout and signoff run signoff/integ_in.toml: DRC clean in KLayout's and Magic's decks, LVS matched, int1_excess_phase 0.42, 0.25 and 0.64 deg (SIGNOFF PASS in the CI run on 5845a57).
   * - R17
     - The drawn core was three times the planned area, 0.014 mm² of it
       full-size dummy MIM units.
     - medium
     - A ring of 2 µm dummy MIM strips replaces the full-size dummy units,
       and the two Bessel sub-arrays take the rows that the dummies held.
       The capacitors over the banks were not tried.
     - Cell 387.1 x 270.2 µm, 0.105 mm², with 16 more MIM units than
       before (0.102 mm² without them).
   * - R18
     - The p and n sides of INT1 differed by up to 25 fF.
     - low
     - Channel tracks in the order outn, vgp, vgn, outp; banks in the
       order p n n p p n n p with the n banks mirrored; top-plate buses that
       swap halfway along the array. The op-amp still has different nets at
       mirrored positions, and the bottom-plate buses do not swap.
     - Extraction of the drawn cell: vgn 107.2 fF to ground against vgp
       100.1 fF, each virtual ground 16.2 and 15.6 fF to its own output and
       0.6 and 1.3 fF to the other, platen 197.9 fF against platep
       187.8 fF.
   * - R19
     - Some quoted figures had no recorded run, and two runs were
       misnamed.
     - low
     - The CI run that the README quotes is recorded whole in doc/runs,
       with the logs of its loops bench (the op-amps' A0, GBW, loop gain at
       150 kHz and open-loop HD3), of the op-amp noise bench and of
       ``make crossings``. The README names each figure's run.
     - ``doc/runs/6bf1514-ci.csv`` (every figure of the run) and the logs
       ``doc/runs/6bf1514-ci-loops-*.log``, ``-loops_bessel-*.log`` and
       ``-opamp_noise-*.log``; the crossings in ``doc/runs/7f6d097-crossings.log`` and ``.csv``.
   * - R20
     - The native switches' own threshold shift at sf and fs (±58 mV) was
       not run.
     - low
     - Two crossings with skewed transistors, sf_hot and fs_hot (1.98 V,
       105 C, low R and C), join ``make crossings``.
     - ``make crossings`` on commit 7f6d097 (doc/corner-crossings.rst): the mid-code corners at sf_hot and fs_hot are 615.0559 and 615.0563 kHz, both trimmed with code 18, and every block bench meets its row there.
   * - R21
     - table_error at tt measures repeatability, not accuracy.
     - low
     - The row's description says so. The slow and fast figures are its
       accuracy.
     - Row table_error: 0.0001, 0.22 and 0.34% in the CI run on 6bf1514.
   * - R22
     - Open mode switch leaked the plate swing into the virtual ground:
       Bessel HD3 -50.6 dBc at ff, 105 C, 1.62 V.
     - high
     - Mode and hold switches are Ts, pulled to vdd while open.
     - hd3 rows at 1.62 V: -88.7 dBc there (crossings, f308d40).
   * - V1
     - An off sub-array held at vcm hangs 6.7 to 7.4 pF behind each
       phase-lead resistor and takes the CM margin of INT2 and INT4 to 35
       to 38 deg at fast.
     - high
     - An off sub-array has its top plate tied to its own bottom plate by a
       T of two 1/0.5 µm native switches, so it carries no signal and loads
       nothing (spice/cint.spice, cell csub).
     - Rows bessel_dm_loop_stability and bessel_cm_loop_stability (bench
       loops_bessel, codes 0, 64 and 127, at least 45 deg) and the
       Legendre loop rows: Bessel DM 66.8, 73.7 and 60.7 deg and CM 65.0, 68.1 and 60.2 deg; Legendre DM 64.1, 69.1 and 56.8 deg and CM 66.0, 67.6 and 62.7 deg (CI run on 5845a57).
   * - V2
     - A native switch with its gate at 0 V conducts while its terminals
       sit near 0 V, so a switch to vcm would hold the start-up low.
     - high
     - No switch goes to vcm. Each switch sits between a virtual ground and
       a top plate, or between a top plate and its own plate node.
     - Rows startup and bessel_startup (bench function, from the supply
       ramp with the input at 0 V), filter_return_to_vcm and mode_change:
       start-up 6.4, 8.7 and 5.2 us, Bessel start-up 6.3, 8.8 and 5.2 us, return to vcm 5.1, 5.6 and 4.5 us, mode change 4.1, 5.0 and 3.3 us (CI run on 5845a57).
   * - V3
     - The power-down current can't be met while the reference current is
       applied.
     - medium
     - Not built in this version: enable is a port with nothing behind it.
     - Open. Listed in signoff/pending as power_down.
   * - V4
     - One trim code for both modes does not fit ±3%, and its scale rested
       on the extraction error of R14.
     - medium
     - Each mode is trimmed from its own mid-code corner through the same
       table. The Bessel set is scaled by 1.0085 on transistors with the
       corrected extraction, so that one code lands both corners within
       1% (doc/runs/f09b889-bessel-scale.csv).
     - Rows bessel_trimmed_corner (485 to 515 kHz) and
       bessel_corner_legendre_code (reported): 498.5 to 498.7, 496.6 to 496.8 and 500.8 to 501.3 kHz with the Bessel code, and 498.5 to 498.7, 496.6 to 496.8 and 502.7 to 503.2 kHz with the Legendre code (CI run on 5845a57).
   * - V5
     - The added rows would nearly double CI.
     - medium
     - The Bessel trim, corner, shape and group delay ride in the trimmed
       bench's runs, the Bessel gain and start-up in the function bench's,
       the Bessel HD3 and noise in those benches' runs, and the Bessel loops
       have a bench of their own that the CMFB fault does not rerun. The
       filter benches use KLU and skip the plain Newton attempt that always
       fails before gmin stepping, and make check runs its parts at once.
       A coarse-then-fine corner sweep was tried and dropped, because each
       sweep's operating point costs more than the AC points it saves
       (doc/runs/b5c974a-speed.csv).
     - CI on clean clones passed in 1818 s on 3bba799, 2116 s on b256c7d and 2419 s on 5845a57, with the hd3 rows at both supply ends (30.3, 35.3 and 40.3 minutes, 202, 228 and 261 CPU-minutes in the javrel rows), so the aim of 30 minutes is still missed (README, section CI time).

The points that the review of the first cut found sound (HD3 at the slow
corner not a tolerance artefact, ``reset`` restoring the deck's temperature,
the direction and clamping of the trim ratio, and the run reproducing on a
clean clone) still stand. The trim benches no longer use ``reset`` between
the tester's conditions and the point's, but set the supply, the input
common mode, the trim word and the temperature by ``alter`` and ``option
temp``; the noise bench rebuilds the circuit before its analysis, because
its operating point failed to converge at 105 C from the 27 C solution.
