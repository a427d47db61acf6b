# Javrel

Javrel is the anti-alias filter in front of the ADC of a SKY130
microcontroller, delivered as hard IP. It is a fully differential
fourth-order Legendre low-pass filter, built as an active-RC leapfrog of four
integrators, whose 500 kHz corner is held within ±3% after one production
trim at 27 °C. Every resistor of the ladder is a series-parallel resistor
bank (SPRB) of res_high_po with native NMOS switches, and all twenty
banks take one trim word from the pins, so the word scales every time
constant together and moves the corner without changing the shape or the
gain. The integrating capacitors are fixed cap_mim_m3_1 arrays. The filter
runs from 1.62 to 1.98 V at −40 to 105 °C.

The user guide is the datasheet, `doc/datasheet.md`: pins, operating
conditions, results, the trim procedure with its table, the error budget,
drift, the layout and the real-number model. This README keeps the design
records.

## Block diagram

```
                       bias: ibias in, four 10 uA sinks, vcm = VDD/2
                         |            |            |            |
            R/2  +----------+  R  +--------+  R  +--------+  R  +--------+
  inp/inn --/\/--| INT1  C1 |-/\/-| INT2 C2 |-/\/-| INT3 C3 |-/\/-| INT4 C4 |--+-- outp/outn
                 +----------+     +--------+     +--------+     +--------+  |   (2 pF ADC
                   ^  |  ^   R      |   ^   R      |   ^   R      |   ^     |    load)
                   +--+  +--/\/-----+   +--/\/-----+   +--/\/-----+   +--R--+
                 own bank  (each integrator feeds its left neighbour back)  own bank

  every R is one SPRB per side, all twenty on trim_coarse[2:0] and trim_fine[4:0]
```

Each integrator is an inverting active-RC integrator around a fully
differential two-stage Miller op-amp with resistive-sense continuous-time
common-mode feedback. Signs are set by crossing the differential wires.
INT1 takes the input through two banks in parallel, which gives 0 dB at DC,
and its own output through one bank as the source termination. INT4 takes
its own output as the load termination and drives the ADC. Each integrating
capacitor has its top plate on the virtual ground and a phase-lead resistor
from its bottom plate to the output, which cancels the integrator's excess
phase (doc/failure-integrator-excess-phase.rst).

## Bessel mode

With `bessel` high the same banks and op-amps realise the fourth-order
Bessel ladder (C1 = 2.2404, L2 = 1.0815, C3 = 0.6725, L4 = 0.2334 with
equal terminations), whose leapfrog with the same R/2 input gives 105/B4(s).
Each capacitor is g × 8.376 pF, the scale of the Legendre set, so the
Bessel set is 18.77, 9.06, 5.63 and 1.96 pF. C1 gains a sub-array of
eight units that `bessel` switches in, and C2 to C4 are split into eight
kept units and eight Legendre-only units that `bessel` switches out
(spice/cint.spice, cell csub).

Each sub-array's top plate reaches the virtual ground through a T switch:
two 40/0.5 µm native NMOS in series, whose midpoint a 0.42/1 µm PMOS pulls
to vdd while the T is open. A sub-array that is off has its top plate tied
to its own bottom plate, the plate node, by a second T of two 1/0.5 µm
native devices with the same pull-up, so the idle units hold no charge and
load nothing. A native device with 0 V on its gate conducts once one of its
terminals comes within about 0.65 V of the gate, and the plate node swings
with the output. A lone open switch between the virtual ground and a node
that follows the plate would therefore leak a current that depends on the
signal (doc/failure-open-mode-switch-leak.rst). In an open T the device at
the virtual ground has steady voltages on every terminal and stays off, and
the outer device leaks from vdd into the plate node, which the op-amp
drives. A closed mode T adds its resistance in series with the sub-array,
which row mode_switch_resistance holds to its budget of 220 Ω. No
switch goes to vcm, because a native device with its gate at 0 V conducts
while its terminals sit near 0 V at power-up. Each integrator makes the
complement of `bessel` with its own inverter. The sub-arrays' bottom plates
join the plate node, so each integrator keeps one phase-lead resistor, sized
for the Legendre capacitor.

The specification's rows judge the Legendre response. Bessel mode has rows
of its own, listed under the results. It can't reach 40 dB of rejection at
2 MHz with a 500 kHz corner, so its rejection is reported only.

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit
5845a57 with an empty HOME, recorded in `doc/runs/5845a57-ci.csv` (signoff's
values.csv of `signoff run signoff/javrel.toml`). Both configurations ended
in SIGNOFF PASS, and every planted fault was caught. INT1 is the cell
extracted from its layout by Magic (capacitance only), less the MIM plate
coupling that Magic counts twice (`make mim`); INT2 to INT4 and the bias
cell are schematics with estimated wire loads, which is why signoff labels
the rows "on the schematic". Figures are at tt (1.8 V, 27 °C), slow (ss,
1.62 V, −40 °C, high R and C) and fast (ff, 1.98 V, 105 °C, low R and C), in
that order, with `bessel` low unless a row says otherwise. The first
version's figures, with the schematic INT1 as well, are in the datasheet's
recorded runs of commit ff06e25.

| Row | Limit | Extracted INT1 |
|---|---|---|
| Passband gain at 50 kHz, from power-up, at mid code (t = 64), untrimmed | −1 to +0.5 dB | −0.48, −0.46, −0.53 dB |
| Rejection of 2 MHz against 50 kHz, at mid code (t = 64), untrimmed | ≥ 40 dB | 57.9, 65.1, 50.0 dB |
| Start-up from the supply ramp, input at 0 V until it ends, at mid code (t = 64), untrimmed | ≤ 20 µs | 6.4, 8.7, 5.2 µs |
| DM loop phase margin, least of four op-amps and five codes | ≥ 45° | 64.1, 69.1, 56.8° |
| CM loop phase margin, least of four op-amps and five codes | ≥ 45° | 66.0, 67.6, 62.7° |
| Step settling to 1%, whole filter, at mid code (t = 64), untrimmed | ≤ 12 µs | 5.7, 6.9, 4.6 µs |
| Trimmed −3 dB frequency, 27 °C, 1.62 to 1.98 V | 485 to 515 kHz | 498.7–499.1, 498.2–498.7, 500.2–500.4 kHz |
| Trimmed −3 dB frequency, 10 mismatch samples at tt | 485 to 515 kHz | 497.8 to 499.3 kHz |
| Trim reach below / above the mid-code corner | ≥ 18% | 27.6 / 62.9, 27.6 / 62.5, 27.6 / 63.5% |
| Largest step across a coarse boundary | ≤ 2.5% | 0.57, 0.53, 0.60% |
| The same, 10 mismatch samples at tt | ≤ 2.5% | 0.51 to 0.70% |
| Input-referred noise, 1 kHz to 500 kHz, slow, 105 °C | ≤ 100 µV (stretch 70) | 61.6 µV |
| HD3, 1 Vppd at 50 kHz, trimmed, at 1.62 V | ≤ −55 dBc (stretch −65) | −93.1, −90.3, −90.1 dBc |
| HD3, the same, at 1.98 V | ≤ −55 dBc (stretch −65) | −97.3, −96.6, −97.4 dBc |
| Idle supply current, tt | ≤ 1.4 mA | 1.147 mA |
| Model corner against the transistors, t = 0, 64, 127 | ≤ 2% | 0.14, 0.03, 0.35% |
| Largest step over all 128 codes, model | ≤ 2.5% | 1.72, 1.72, 1.71% |

The two model rows are judged by the model bench (`bench/model.py`), which
simulates the bank at every code, each op-amp in its own integrator and the
whole filter at t = 0, 64 and 127, writes the model's parameter file, and
runs `model/javrel.sv` in Icarus over all 128 codes. The model has the
Legendre response only.

The project's own rows ran in the same run:

| Row | Limit | Extracted INT1 |
|---|---|---|
| Bank HD3 alone, ±0.25 V, t = 96, 100, 16, 31 | ≤ −70 dBc | −113.7, −110.6, −117.3 dBc |
| Op-amp return to vcm from inputs and outputs at 0 V | ≤ 10 µs | 5.2, 5.7, 4.6 µs |
| Whole filter return to vcm from every output at 0 V | ≤ 20 µs | 5.1, 5.6, 4.5 µs |
| vcm settling after the supply ramp | ≤ 2 µs | 0.59, 0.71, 0.47 µs |
| Coarse-boundary step against the bank's own step | ≤ 0.5 points | 0.41, 0.39, 0.43 |
| Passband shape against optimum-L, 0.1 to 0.9 fc, at −40, 27 and 105 °C and every supply | ≤ 0.3 dB | 0.07, 0.20, 0.20 dB |
| Stopband shape, 1.5 to 4 fc (stretch) | ≤ 0.3 dB | 0.36, 0.70, 0.38 dB, unmet at every corner |
| Code table error, every fourth code and both sides of each boundary, 27 °C, 1.8 V (at tt this is repeatability, because the table is made there by the same deck) | ≤ 0.4% | 0.00005, 0.22, 0.34% |
| Trimmed corner, 10 mismatch samples at slow and at fast, 27 °C | 485 to 515 kHz | 497.0 to 500.9 kHz |
| Coarse-boundary step, 10 mismatch samples at slow and at fast | ≤ 2.5% | 0.48 to 0.72% |
| DC output offset, 10 samples at tt | ±10 mV | −1.8 to +5.5 mV |
| DC output common mode against vcm, 10 samples at tt | ±30 mV | −4.7 to +11.8 mV |
| Closed mode T's series resistance, at 1.62 and 1.98 V | ≤ 220 Ω | 126 and 115, 103 and 93, 150 and 140 Ω |
| Op-amp input noise at 20 kHz, alone (stretch, a design target) | ≤ 12 nV/√Hz | 14.3, 12.2, 16.7 nV/√Hz, unmet |

The Bessel rows, with `bessel` high, ran in the same run. Each mode is
trimmed with its own code, from its own mid-code corner.

| Row | Limit | Extracted INT1 |
|---|---|---|
| Bessel trimmed −3 dB frequency, 27 °C, 1.62 to 1.98 V | 485 to 515 kHz | 498.5–498.7, 496.6–496.8, 500.8–501.3 kHz |
| Bessel −3 dB frequency with the Legendre code (reported) | 485 to 515 kHz | 498.5–498.7, 496.6–496.8, 502.7–503.2 kHz |
| Bessel passband shape against 105/B4(s), 0.1 to 0.9 fc, −40 to 105 °C | ≤ 0.3 dB | 0.019, 0.030, 0.007 dB |
| Bessel group-delay variation, 1 kHz to fc, −40 to 105 °C | ≤ 5% | 3.0, 3.9, 2.1% |
| Bessel passband gain at 50 kHz, from power-up, at mid code (t = 64), untrimmed | −1 to +0.5 dB | −0.51, −0.50, −0.55 dB |
| Bessel rejection of 2 MHz, at mid code (t = 64), untrimmed (reported) | 40 dB, not reachable | 37.0, 44.0, 29.4 dB |
| Bessel start-up from the supply ramp, at mid code (t = 64), untrimmed | ≤ 20 µs | 6.3, 8.8, 5.2 µs |
| Bessel HD3, 1 Vppd at 50 kHz, trimmed, at 1.62 V | ≤ −55 dBc (stretch −65) | −93.3, −90.5, −88.7 dBc |
| Bessel HD3, the same, at 1.98 V | ≤ −55 dBc (stretch −65) | −97.5, −96.8, −97.7 dBc |
| Bessel input-referred noise, slow, 105 °C | ≤ 100 µV (stretch 70) | 62.6 µV |
| Bessel DM loop margin, least of four op-amps, codes 0, 64, 127 | ≥ 45° | 66.8, 73.7, 60.7° |
| Bessel CM loop margin, the same | ≥ 45° | 65.0, 68.1, 60.2° |
| Mode change while running, 0.5 V DC in, slower direction to 1% | ≤ 20 µs | 4.1, 5.0, 3.3 µs |

The Bessel rejection is taken at mid code, untrimmed, so it follows each
corner's own mid-code frequency at the corner's temperature. The plan estimates about 34 dB for a Bessel corner at
500 kHz; no bench here measures the rejection with the Bessel code. With
the Legendre code the Bessel corner lies −0.08, −0.39 and +0.49% from the
Legendre corner at 27 °C and 1.8 V, inside the 1% for which the Bessel set
is scaled.

The drift and spread are reported, not bound. Trimmed at 27 °C and 1.8 V,
the Legendre corner moves by +2.2 to +2.3% at −40 °C and −3.5 to −3.6% at
105 °C at every corner and supply (480.8 to 510.7, 480.2 to 510.4 and 482.7
to 511.8 kHz over −40 to 105 °C), so the 105 °C points lie just outside
±3%, which the stretch rows trimmed_corner_over_temperature and
trimmed_drift print as unmet. The drift carries two caveats, given in the
datasheet's section on it. The untrimmed mid-code corner at 27 °C and 1.8 V
is 464.0 kHz at tt, 368.2 kHz at slow and 605.5 kHz at fast (462.9 to
464.2 kHz over the tt samples), and the trim picks codes 70, 102 and 23. In
Bessel mode it is 463.4, 366.8 and 606.9 kHz, and the trim picks 70, 102 and
22.

The open-loop HD3 of each op-amp, taken from its input error while the
filter passes 1 Vppd at 50 kHz at mid code, is −56.8 to −57.6, −54.7 to
−56.7 and −55.3 to −56.3 dBc, and INT1's loop gain at 150 kHz is at least
40.3, 39.7 and 40.4 dB over the five codes, so the filter's HD3 sits near
−90 dBc (logs `doc/runs/5845a57-ci-loops-{tt,slow,fast}.log`). The DM margin
at fast, 56.8° for INT4, is under the plan's 60° target and above the 45°
row. The op-amp's input noise alone is in
`doc/runs/6bf1514-ci-opamp_noise-*.log`, a run of the same op-amp, whose
figures the 5845a57 run gave again (14.3, 12.2 and 16.7 nV/√Hz).

The faults are planted in copies. The dropped via between the C1 pair's top
plates and the virtual ground fails LVS of integ_in. The two circuit faults
patch a leaf schematic that the drawn INT1 holds too, and the corrected
extraction must match its schematic, so in a copy with the patch no run with
the extracted INT1 can start. Each circuit fault therefore runs its bench at
tt with every cell as its schematic: the CMFB sense wired to the wrong side
leaves the CM loop with no margin to measure (cm_loop_stability not
measured), and the swapped bank branches raise the model's largest step
(trim_step_model missed). All three were caught in the 5845a57 run.

## CI time

`.ci/run` on a clean clone of commit 5845a57 with an empty HOME passed in
2419 s (40.3 minutes) on 8 cores, against the specification's aim of 30
minutes, so the aim is missed. `make check` took 2417 s of it, of which the
javrel configuration's rows took 2034 s and its faults 355 s. By bench, from
the run folders' times:

| Bench | Runs | CPU-minutes | Longest run |
|---|---|---|---|
| codes | 33 | 60.8 | 2.2 min |
| trimmed (both modes) | 67 | 53.6 | 1.4 min |
| hd3 (both modes, 1.62 and 1.98 V) | 6 | 31.2 | 5.6 min |
| function (both modes) | 3 | 27.9 | 9.4 min |
| loops | 3 | 24.4 | 8.4 min |
| table | 3 | 19.7 | 6.8 min |
| loops_bessel | 3 | 9.4 | 3.3 min |
| mode_change | 3 | 9.2 | 3.2 min |
| model | 3 | 8.1 | 2.8 min |
| step, filter_start, offset, noise, bank_hd3, mode_switch and the rest | 38 | 16.6 | 2.1 min |
| all rows | 159 | 260.9 | |

The two circuit faults add 355 s at the end, each with a clean and a faulted
run of its bench at tt. The earlier runs on clean clones took 1818 s on
commit 3bba799 and 2116 s on commit b256c7d, with 202 and 228 CPU-minutes in
the rows. The hd3 rows of both modes now hold at 1.62 and 1.98 V, which
doubles the hd3 bench's runs, and the run time on this machine varies by
about 15% between runs (the codes bench alone took 45.4, 59.1 and 60.8
CPU-minutes in those three runs).

Most of a filter bench's time goes into reading the netlist and into
operating points. With the supply up, every operating point of the whole
filter fails the plain Newton attempt and is found by gmin stepping, which
starts again from zero. With the extracted INT1 and the sparse solver one
operating point takes about 11 s, against about 13 ms for each AC point and
about 40 s for reading the netlist and the kit's models. The filter's decks
(codes, loops, loops_bessel, function, step and the trim decks of the
command benches) therefore run with `klu noopiter`, which skips the failed
Newton attempt and uses KLU. The codes bench at tt with the extracted INT1
of commit cf60615 then takes 88 CPU seconds instead of 163, with the same
figures. `.noise` keeps the sparse solver, because KLU breaks it. A corner
is still taken from one sweep of 100 points a decade, because a coarse sweep
followed by a fine one costs a second operating point, which is more than
the points it saves. The Bessel figures ride in the trimmed, function, hd3
and noise benches' own runs, and the Bessel margins come from their own
bench, loops_bessel, which shares `bench/loop_gain.inc` with the loops
bench. `make check` runs pytest, the model's testbench and both sign-off
configurations at once. `doc/runs/b5c974a-speed.csv` holds every figure of
the changed benches at tt on the schematic, on aa666c0 and on b5c974a, with
their CPU seconds.

## The drawn core

![integ_in layout](doc/plots/integ_in_layout.png)

integ_in is drawn by `layout/integ_in.tcl`, one Magic script with the kit's
device generators, one set of drawing helpers and explicit wires placed from
fixed tables, and measures 387.1 × 270.2 µm (0.105 mm², against the plan's
0.035 mm²). The script is 1,907 lines, so it is not yet the short script
that the whole filter's drawing needs: the op-amp is still drawn by a
generic row drawer (`opamp_mos_row`). The eight banks (43.9 × 105.4 µm each, with a dummy unit at both
ends of every row and a dummy row above and below) sit in one row at the top
in the order p n n p p n n p, the n banks mirrored, with the trim bus and the
supplies joined by abutment. Below them a channel of metal2 tracks carries
the virtual grounds, the inputs, the outputs and `bessel`, with outn, vgp,
vgn and outp on adjacent tracks in that order.

The C1 array holds six rows of eight unit MIMs in the column order
A B B A B A A B inside a ring of 2 µm dummy strips. The four middle rows are
C1 (20.08 µm units), and the outer two rows are the Bessel sub-arrays
(18.94 µm units), the p side's in the A columns and the n side's in the B
columns, so that both capacitors and both sub-arrays share one centroid.
Every top plate faces the virtual ground side. Both top-plate buses run above
the array, swap places halfway along it and rise to the channel at mirrored
places, and both bottom-plate buses run below it to the phase-lead resistors. The sub-arrays' top plates
are joined on metal5. Their mode T switches (two 40/0.5 µm native devices
a side, one above the other), hold T switches (two 1/0.5 µm native devices
a side, drawn as the two fingers of one device), the four 0.42/1 µm
pull-ups, each in an n-well of its own, and the mode inverter sit in a
column left of the array. The
op-amp is placed upside down beside the array with its ports facing the
channel, and the two phase-lead resistors sit between them. The op-amp has a
common-centroid input pair with dummies, interleaved loads and interleaved
CMFB sense resistors, guard rings and taps.

The sub-array's unit size is the entry `bessel` of the table `unit` at the
top of the script. To change it, you set that entry and `w` of both csub
instances in `spice/integ_in.spice` to the same value. Units from 18.31 to
19.05 µm (±2%) have been drawn DRC clean and matched in LVS.

signoff/integ_in.toml checks it: DRC clean in KLayout's and Magic's decks,
LVS matched, and its row met (0.42, 0.25 and 0.64° at tt, slow and fast in
the CI run on commit 5845a57). Magic extracts 8.9 pF of
wiring capacitance. Its sky130A extraction counts every MIM's plate
capacitance a second time, as coupling between its two nets (most of the
627 fF between the top-plate and bottom-plate nets of each C1), so the drawn
INT1 is signed off on `make mim`'s netlist, which removes one lone kit
unit's figure per MIM device (doc/failure-mim-plate-double-count.rst).
Between the two sides, vgn carries 7 fF more to ground than vgp (107 against
100 fF), each virtual ground has 16 fF to its own output and under 2 fF to
the other, and platen carries 10 fF more to ground than platep (198 against
188 fF), in `make mim`'s netlist on commit 5845a57.

## Set-up

You need the machine's EDA tools (ngspice, xschem, Magic, KLayout's Python
module for the layout picture, the SKY130 kit under `PDK_ROOT`) and
`signoff`, the project's sign-off command, which is a tool that this project
needs and does not contain. These commands build and check everything:

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, draws the core and runs the function bench at the typical corner, printing its figures |
| `make check` | runs pytest, the model's testbench and `signoff run` on every configuration in `signoff/` at once, each into its own log in `build/check/`, prints the logs as they end and then `signoff/pending`, and fails if any of them failed |
| `make layout` | draws integ_in and its subcells from `layout/integ_in.tcl` into `build/mag` and `build/gds` |
| `make mim` | writes `build/extracted-mim/integ_in.spice`, integ_in's extraction less the MIM plate coupling, which signoff simulates (part of `make check`) |
| `make layout-png` | writes `doc/plots/integ_in_layout.png` from that GDS |
| `make schematic-png` | writes `doc/plots/opamp_schematic.png`, `sprb_schematic.png` and `bias_schematic.png` with xschem, which needs `xvfb-run` for its display |
| `make model` | compiles the real-number model's testbench, corner sweep and response harness with Icarus |
| `make model-tb` | runs the model's self-checking testbench on each file in `model/params/` at once (part of `make check`) |
| `make model-params` | remakes `model/params/{tt,slow,fast}.params` through the model bench (about 2.5 minutes a corner) |
| `make model-records` | records the model's corner at every code and its trimmed response at each corner in `doc/runs/`, outside CI |
| `make datasheet` | rewrites the datasheet's generated tables and plots from the runs recorded in `doc/runs/` |
| `make table` | remakes `javrel/code_table.csv` from the whole filter at tt, 27 °C and 1.8 V (about 5 minutes on 4 cores) |
| `make response` | records the trimmed magnitude and group delay of both modes at tt in `doc/runs/`, for the datasheet's plot |
| `make crossings` | runs the block benches, the mode switch bench and the filter's HD3 in both modes at the six corner crossings, outside CI |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list
in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode VDD/2, driven through the source impedance (1 kΩ per side in every bench) |
| outp, outn | output | differential output, loaded by the ADC's 2 pF sampling capacitor per side |
| trim_coarse[2:0] | input | thermometer part of the trim word (000, 001, 011, 111), static |
| trim_fine[4:0] | input | binary part of the trim word, static |
| bessel | input | mode, static: low selects the Legendre response, high the Bessel response. Each mode has its own trim code |
| enable | input | power-down pin, not built yet: nothing inside is connected to it, so the filter runs whatever its level. Tie it to vdd |
| ibias | input | 10 µA reference current into the pin |
| vcm | output | monitor of the internal VDD/2 reference. Its source is the divider itself, four res_high_po units of about 59 kΩ a half, so about 117 kΩ. It must not be loaded: a DC load or a sampling capacitor on it moves the common mode of all four op-amps |
| vdd, vss | supply | 1.62 to 1.98 V |

The pins are in this order on the top cell, javrel: inp inn outp outn
trim_coarse[2:0] trim_fine[4:0] bessel enable ibias vcm vdd vss.

The trim code is t = 32 · (coarse ones) + fine. Mid code t = 64
(coarse 011, fine 00000) gives 40.1 kΩ per bank at tt. Changing the code
or the mode while the filter runs steps the output.

Each integrator cell (integ_in, integ) also brings out its op-amp's own
outputs (oap, oan) beside its network's outputs (outp, outn), and the CMFB
amplifier's output (cmo) beside the node it controls (cmc). The top joins
each pair by a wire, and the loops bench puts its probes there.

## SPRB sizing

`python3 -m javrel.sprb --ohms 40e3 --span 40 --step 1.5 --k 4` implements
equations (1) to (11) of Kiela, Jurgo and Navickas, "Dual mode 4th order
active-RC low-pass filter with tunable cut-off frequency from 3 MHz to
20 MHz in 65 nm CMOS" (Electrical Review, 2017), section "Structure of dual
mode resistor bank". For 40 kΩ, a 40% span, a 1.5% step and k = 4 it gives
these bit counts and segments:

| Figure | Value |
|---|---|
| parallel (binary) bits m | 5 |
| series code bits p | 2 |
| thermometer lines | 3 |
| R_Nfixed | 18.0 kΩ (9 units) |
| R_N, three segments | 8.0 kΩ each (4 units) |
| R_klfixed | 14.0 kΩ (7 units) |
| binary branches R_kl/2^i | 320, 160, 80, 40, 20 kΩ as drawn (160 to 10 units); the equations give R_kl = 312.7 kΩ and the whole-unit rounding raises it by 2.35% |

The unit is one res_high_po_0p69 resistor of 2 kΩ, drawn as a separate
instance, 338 units per bank. Every switch is a native NMOS
(nfet_03v3_nvt, L = 0.5 µm) whose gate is the trim pin: 48, 48 and 96 µm for
the three coarse segments and 0.75 to 12 µm for the five branches. A native
device keeps about 0.5 V of overdrive at the 0.81 V common mode of the slow
corner, so it needs no PMOS, well or inverter, and its capacitance no longer
moves the corner at the coarse boundaries (doc/failure-sprb-coarse-switch.rst).

## Trim procedure

Each mode is trimmed on its own. The tester sets t = 64 at 27 °C and 1.8 V,
measures the −3 dB frequency f_mid in that mode, and programs the code whose
ratio f(t)/f(64) in `javrel/code_table.csv` lies nearest to 500 kHz / f_mid
(`python3 -m javrel.trim --fmid F --mode legendre`, or `--mode bessel` with
the Bessel f_mid). Both modes use the same table, and the system writes the
code that goes with the mode it selects. A target beyond either end of the
table is clamped to code 0 or 127 and reported as clamped. The table is the
whole filter's own −3 dB frequency at every code at tt, 27 °C and 1.8 V, with
the drawn INT1, over its mid-code value. `make table` makes it through
`signoff sim`, and its first line says so. It departs from the banks'
resistance ratio R(64)/R(t) by up to 2.4% (at code 127), because the
phase-lead resistors and the op-amps' bandwidth do not scale with the code,
which is why the table is taken from the filter and not from the bank.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: opamp, sprb, bias |
| `spice/` | integ_in, integ, the capacitor arrays and the top, javrel |
| `layout/` | the Magic script of the drawn core and the script of its picture |
| `bench/` | ngspice benches, their included measurement pieces (`*.inc`), the command benches, and the configurations of the table and the crossings |
| `javrel/` | the SPRB sizing tool, the trim procedure and the code table |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `model/` | the real-number SystemVerilog model, its testbench, its sweep and response harnesses, the records script and the parameter files |
| `tests/` | pytest, its cases, the model's test harnesses and the planted faults |
| `doc/` | the datasheet and its table and plot scripts, the recorded runs (`doc/runs/`), the design review, the corner crossings, the design-failure notes and the plots |
