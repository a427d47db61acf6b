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
its own output as the load termination and drives the ADC.

## Results

Every figure below comes from one `signoff run signoff/javrel.toml` in CI on
a clean clone of commit bcec0bf, on the schematic netlists (no layout is
drawn yet), at the corners tt (1.8 V, 27 °C), slow (ss, 1.62 V, −40 °C,
high R and C) and fast (ff, 1.98 V, 105 °C, low R and C). The run ended in
SIGNOFF OPEN: every row was met except the two model rows, which are open
because the model is not built yet.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Passband gain at 50 kHz, from power-up | −1 to +0.5 dB | −0.47 dB at tt, −0.53 dB over corners | fast |
| Rejection of 2 MHz against 50 kHz | ≥ 40 dB | 49.5 dB | fast |
| Start-up from the supply ramp, input at 0 V until the ramp ends | ≤ 20 µs | 8.9 µs | slow |
| DM loop phase margin, least of four op-amps | ≥ 45° | 62.1° | fast |
| CM loop phase margin, least of four op-amps | ≥ 45° | 66.9° | fast |
| Step settling to 1%, whole filter | ≤ 12 µs | 7.1 µs | slow |
| Trimmed −3 dB frequency, 27 °C, 1.62 to 1.98 V | 485 to 515 kHz | 494.8 to 508.6 kHz | slow 1.62 V, fast 1.98 V |
| Trimmed −3 dB frequency, 10 mismatch samples | 485 to 515 kHz | 497.5 to 499.9 kHz | tt |
| Trim reach below the mid-code corner | ≥ 18% | 27.3% | slow |
| Trim reach above the mid-code corner | ≥ 18% | 65.3% | slow |
| Largest step across a coarse boundary | ≤ 2.5% | 1.68% (1.73% over 10 mismatch samples) | fast |
| Input-referred noise, 1 kHz to 500 kHz | ≤ 100 µV (stretch 70) | 65.0 µV | slow, 105 °C |
| HD3, 1 Vppd at 50 kHz, trimmed | ≤ −55 dBc (stretch −65) | −91.7 dBc | slow |
| Idle supply current | ≤ 1.4 mA | 1.147 mA | tt |
| Model corner and step over all codes | ≤ 2%, ≤ 2.5% | not built yet | |

The project's own rows from its design review ran in the same run:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Bank HD3 alone, ±0.25 V, t = 96, 100, 16, 31 | ≤ −70 dBc | −83.6 dBc | slow |
| Op-amp return to vcm from inputs and outputs at 0 V | ≤ 10 µs | 5.5 µs | slow |
| Whole filter return to vcm from every integrator output at 0 V | ≤ 20 µs | 5.8 µs | slow |
| vcm settling after the supply ramp | ≤ 2 µs | 0.71 µs | slow |

The untrimmed corner at mid code, measured at 27 °C and 1.8 V in the same
run, is 484.8 kHz at tt, 384.8 kHz at slow (−20.6%) and 632.5 kHz at fast
(+30.5%), and the trim procedure picks codes 66, 98 and 14. The drift of
the trimmed corner over temperature has not been run yet.

The planted fault (the CMFB sense wired to the wrong side) fails the
common-mode stability row in the same run, as it must. At the crossing of
slow transistors with low R and C, which the locked corners do not pair,
`make crossings` gave −81.4 dBc for the bank and −89.1 dBc for the trimmed
filter (see doc/corner-crossings.rst).

CI (`.ci/run`, which calls `make check`) took 536 s on 8 cores for that
run.

## Set-up

You need the machine's EDA tools (ngspice, xschem, the SKY130 kit under
`PDK_ROOT`) and `signoff`, the project's sign-off command, which is a tool
that this project needs and does not contain. Two commands build and check
everything:

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells and runs the function bench at the typical corner, printing its figures |
| `make check` | runs pytest, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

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
| ibias | input | 10 µA reference current into the pin |
| vcm | output | monitor of the internal VDD/2 reference. Its source is the divider itself, four res_high_po units of about 59 kΩ a half, so about 117 kΩ. It must not be loaded: a DC load or a sampling capacitor on it moves the common mode of all four op-amps |
| vdd, vss | supply | 1.62 to 1.98 V |

The trim code is t = 32 · (coarse ones) + fine. Mid code t = 64
(coarse 011, fine 00000) gives 40.1 kΩ per bank at tt, by the code table
that `make table` simulates. Changing the code while
the filter runs steps the output.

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
instance, 338 units per bank.

## Trim procedure

The tester sets t = 64 at 27 °C and 1.8 V, measures the −3 dB frequency
f_mid, and programs the code whose ratio R(t)/R(64) in
`javrel/code_table.csv` lies nearest to f_mid / 500 kHz
(`python3 -m javrel.trim --fmid F`). A ratio beyond either end of the table
is clamped to code 0 or 127 and reported as clamped. The table is generated
by `make table` from the sprb cell at the typical corner.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: opamp, sprb, bias |
| `spice/` | integ_in, integ, the capacitor arrays and the top, javrel |
| `bench/` | ngspice benches and the trim-search command benches |
| `javrel/` | the SPRB sizing tool and the trim procedure |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest, its cases and the planted faults |
| `doc/` | the design review and the design-failure notes |
