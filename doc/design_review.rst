Design review
=============

The plan was reviewed against the specification before design work began,
and a second reading of the plan added three cases. Each finding below is a
failing case that was worked by hand, with its severity, the fix that the
design carries, and the bench or test that covers it. The results column
gives the figures of one signoff run in CI on commit bcec0bf, on the
schematic netlists, at the corners tt, slow and fast in that order, unless
it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - At ss, -40 C and 1.62 V the PMOS half of each switch is off and the
       LVT NMOS has 0.11 to 0.16 V of overdrive. A closed series switch on a
       node that swings with the signal modulates its on-resistance and sets
       HD3 near -53 dBc.
     - high
     - The string runs b, three segments, parallel bank, 18 kOhm, a. The
       thermometer code bypasses segments from the b end, so a closed
       series switch sits at the virtual ground. Switches are sized from
       the bank's own HD3.
     - Row bank_linearity (bench bank_hd3, codes 96 and 100, at most
       -70 dBc) and row hd3. Bank HD3 -93.8, -83.6 and -106.2 dBc; filter HD3 -96.3, -91.7 and -97.0 dBc.
   * - R2
     - While the supply ramps the outputs and the virtual grounds of INT2 to
       INT4 sit at 0 V. The NMOS input pairs are off and the all-low state
       can hold by itself.
     - high
     - The op-amp's common-mode correction acts directly on the first-stage
       outputs, so it leaves the all-low state without help. The function
       bench holds the input at 0 V until the ramp has ended.
     - Row opamp_return_to_vcm (bench opamp_start, at most 10 us) and row
       startup. Op-amp return 5.0, 5.5 and 4.5 us; filter start-up 6.5, 8.9 and 5.5 us; whole-filter return from every output at 0 V (row filter_return_to_vcm) 5.2, 5.8 and 5.1 us.
   * - R3
     - The CMFB loop closes inside the op-amp, so a probe at the signal
       ports can't break it, and a CMFB fault would pass.
     - high
     - The op-amp brings the CMFB amplifier's output out on cmo and the
       node that it drives in on cmc. The loops bench breaks the loop at
       that wire.
     - Row cm_loop_stability (bench loops) and the planted fault
       cmfb_sense_swapped, which must fail it. Least CM margin 70.9, 73.8 and 66.9 deg; the fault fails the row.
   * - R4
     - A0 of 70 dB at 240 uA into 10 to 18 kOhm per side is out of reach at
       the slow corner, and INT4 lacked second-stage gm for its 2 pF load.
     - medium
     - A0 of at least 50 dB into the integrator's own load, 300 uA per
       op-amp, about 1.2 mS of second-stage gm in INT4.
     - Bench loops prints A0 and GBW of every op-amp, and row
       supply_current. A0 at least 56.4, 55.3 and 54.8 dB, GBW at least 33.9, 34.1 and 32.7 MHz; supply current 1.147 mA at tt.
   * - R5
     - The HD3 budget divided the op-amp's distortion by an open-loop gain
       of 44 dB, where the loop gain at 150 kHz is 26 to 39 dB.
     - medium
     - The budget uses the op-amp's open-loop HD3 into its load divided by
       the loop gain at 150 kHz.
     - Bench loops prints the loop gain at 150 kHz of every op-amp, and
       row hd3. Loop gain at 150 kHz at least 33.7, 35.2 and 31.5 dB; filter HD3 as for R1.
   * - S1
     - Slow transistors with low R and C at -40 C and 1.62 V trim to about
       t = 16. The 19.5 kOhm branch switch then sits above 24 kOhm of open
       segments and swings about 120 mV, which the codes 96 and 100 never
       test, and sign-off pairs slow transistors only with high R and C.
     - high
     - The switches are sized for the bank's HD3 at t = 16 and 31 as well,
       and bench bank_hd3 runs those codes at every corner.
     - Row bank_linearity at t = 16 and 31, and one run of bank_hd3 at ss,
       -40 C, 1.62 V with low R and C outside CI. Bank HD3 at t = 16 and 31 is the worst code at every corner (-93.8, -83.6 and -106.2 dBc). At the crossing the trim picks code 8, and make crossings gave -81.4 dBc for the bank and -89.1 dBc for the filter.
   * - S2
     - The loops bench builds its integrators from the schematic op-amp,
       so once integ_in is drawn its wiring capacitance on the CMFB sense
       and first-stage nodes would never be judged.
     - medium
     - The loops bench carries the same estimated wire loads as the
       integrators. Once integ_in is drawn, its extracted op-amp and wiring
       replace the schematic in INT1 of the loops bench.
     - Wire loads: bench loops. Extracted INT1: not built yet, listed in
       signoff/pending.
   * - S3
     - The top-level vcm pin comes from a divider of about 90 kOhm. A user
       who resets an ADC sampling capacitor to it, or loads it with 2 uA,
       moves the common mode of all four CMFB loops.
     - medium
     - vcm is a monitor output that must not be loaded, as the port table
       states.
     - Port table in the README. The model and the datasheet are not built
       yet, listed in signoff/pending.
