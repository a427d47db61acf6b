# Javrel datasheet

Javrel is the anti-alias filter in front of the ADC of a SKY130
microcontroller, delivered as hard IP. It is a fully differential
fourth-order Legendre (optimum-L) low-pass filter, built as an active-RC
leapfrog of four integrators. After one production trim at 27 °C its −3 dB
frequency is 500 kHz within ±3% at every process corner and supply. Every
resistor of the ladder is a series-parallel resistor bank (SPRB) of
res_high_po with native NMOS switches, and all twenty banks take one 8-bit
trim word from the pins. The word scales every time constant together, so it
moves the corner without changing the shape or the gain. The integrating
capacitors are fixed cap_mim_m3_1 arrays. The IP contains no logic.

## Design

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
common-mode feedback. Signs are set by crossing the differential wires, so
with y1 to y4 the integrator outputs

    y1 = -(2 vin + y1 - y2) / (s R C1)      y2 = -(y1 - y3) / (s R C2)
    y3 = -(y2 - y4) / (s R C3)              y4 = -(y3 + y4) / (s R C4)

and the output is y4, equal to the input at DC. INT1 takes the input through
two banks in parallel (R/2) and its own output through one bank as the source
termination. INT4 takes its own output as the load termination and drives
the ADC. C1 to C4 are 13.10, 16.41, 12.37 and 9.07 pF, in the ratios of the
optimum-L prototype. Each capacitor has its top plate on the virtual ground
and a phase-lead resistor (527, 415, 550 and 749 Ω) from its bottom plate to
the output, which cancels the lag of the op-amp's finite bandwidth and of
the banks' switch capacitance. The bias cell turns the 10 µA reference into
one tail current for each op-amp and makes vcm, the op-amps' common-mode
reference, with a resistive divider of the supply.

Each bank runs from its virtual-ground end b through three equal series
segments (8 kΩ each), which the thermometer bits trim_coarse[0] to
trim_coarse[2] bypass from the b end, then a parallel bank of a fixed
14 kΩ leg and five binary branches (320 kΩ down to 20 kΩ) that
trim_fine[4:0] switch in, then 18 kΩ to the input end a. The unit is one
res_high_po_0p69 resistor of 2 kΩ, 338 units a bank. Every switch is a
native NMOS whose gate is the trim pin.

The schematics of the three leaf cells follow.

![op-amp schematic](plots/opamp_schematic.png)

![SPRB schematic](plots/sprb_schematic.png)

![bias schematic](plots/bias_schematic.png)

*The three leaf cells, exported by xschem (`make schematic-png`).*

## Bessel mode

With bessel high the same banks and op-amps realise the fourth-order Bessel
(maximally flat delay) ladder, C1 = 2.2404, L2 = 1.0815, C3 = 0.6725 and
L4 = 0.2334 with equal terminations, whose leapfrog with the same R/2 input
gives 105/B4(s). The capacitors change, and nothing else does.

| Per side | C1 | C2 | C3 | C4 |
|---|---|---|---|---|
| Legendre | 13.10 pF | 16.41 pF | 12.37 pF | 9.07 pF |
| Bessel | 18.93 pF | 9.14 pF | 5.68 pF | 1.97 pF |
| Switched part | 5.83 pF added | 7.27 pF out | 6.69 pF out | 7.10 pF out |

The Bessel set is 1.0085 × g × 8.376 pF, the Legendre set's scale times a
factor fitted on transistors, with the extracted INT1, so that one code puts
both modes' corners within 1% of each other at every corner. With the T
switches of the CI run on commit 5845a57, the Bessel corner with the
Legendre code lies −0.08, −0.39 and +0.49% from the Legendre corner at tt,
slow and fast (27 °C, 1.8 V). C1 gains a sub-array of eight units that bessel switches in, and C2 to
C4 are split into eight kept units and eight Legendre-only units that bessel
switches out.

Each sub-array reaches the virtual ground through a T switch, two 40/0.5 µm
native NMOS in series whose midpoint a small PMOS pulls to VDD while the T
is open. A sub-array that is off has its top plate tied to its own bottom
plate by a second T of two 1/0.5 µm native devices with the same pull-up,
so it holds no charge and loads nothing. A native device with 0 V on its
gate leaks once a terminal comes within about 0.65 V of the gate, and the
plate node swings with the output. In an open T the device at the virtual
ground has steady voltages on every terminal and stays off, and the outer
device leaks from VDD into the plate node, which the op-amp drives, so no
open switch adds a current that depends on the signal to a virtual ground.
A closed mode T measures 92 to 150 Ω over the corners and both supply ends
(row mode_switch_resistance, at most 220 Ω, CI run on 5845a57). No switch goes to vcm, because
a native device with its gate at 0 V conducts while its terminals sit near
0 V during power-up. Each integrator makes the complement of bessel with its
own inverter. The sub-arrays' bottom plates join the plate node, so each
integrator keeps the one phase-lead resistor sized for its Legendre
capacitor.

![both modes](plots/modes.png)

*Trimmed magnitude and group delay of both modes on transistors, with the
extracted INT1, at tt, 27 °C and 1.8 V, each mode trimmed with its own code.
Made by `doc/plots.py` from runs f308d40-response-legendre and
f308d40-response-bessel (`make response`).*

The Bessel response keeps its group delay within a few percent up to the
corner, where the Legendre delay rises by about 80%, and pays for it in
rejection: at mid code, untrimmed, the Bessel response gives 37.0, 44.0 and
29.4 dB at 2 MHz at tt, slow and fast, against the Legendre response's 57.9,
65.1 and 50.0 dB (CI run on 5845a57). The specification's rows judge the
Legendre response. The Bessel rows are the project's own and are listed under
the results.

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| inp, inn | input | common mode VDD/2, 1 Vppd | differential input, driven through the source impedance (1 kΩ per side in every bench) |
| outp, outn | output | common mode vcm | differential output, for the ADC's 2 pF sampling capacitor per side |
| trim_coarse[2:0] | input | 0 or VDD, static | thermometer part of the trim word (000, 001, 011, 111) |
| trim_fine[4:0] | input | 0 or VDD, static | binary part of the trim word |
| bessel | input | 0 or VDD, static | mode: low selects the Legendre response, high the Bessel response |
| enable | input | VDD | power-down pin of a later version; nothing inside is connected to it yet, so tie it to VDD |
| ibias | input | 10 µA into the pin | bias reference current |
| vcm | output | VDD/2, about 117 kΩ source | monitor of the internal common-mode reference; must not be loaded |
| vdd, vss | supply | 1.62 to 1.98 V | supply and ground |

The pins are in this order on the top cell: inp inn outp outn
trim_coarse[2:0] trim_fine[4:0] bessel enable ibias vcm vdd vss.

The trim code is t = 32 · (ones in trim_coarse) + trim_fine, from 0 (lowest
corner) to 127 (highest). Use only the thermometer patterns 000, 001, 011
and 111, which the code table holds. Another pattern gives a corner that the
table does not hold. Mid code t = 64 is trim_coarse 011 and trim_fine 00000.
Each mode has its own code (see the trim procedure), and your system writes
the code that goes with the mode that it selects. Changing the code or the
mode while the filter runs steps the output.

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | −40 to 105 °C |
| Bias reference | 10 µA into ibias |
| Input common mode | VDD/2 in every bench; keep it at VDD/2 |
| Source impedance | 1 kΩ per side in every bench |
| Load | 2 pF per side |

Keep the input common mode at VDD/2. The virtual grounds sit about halfway
between the input common mode and vcm, and at the slow corner the op-amps'
first stage leaves triode margin only up to an input common mode of about
0.95 V: above it the open-loop gain falls (from about 55 dB at 0.81 V to
28 dB at 1.1 V for INT1, from a DC sweep of the filter at slow made for the
design review, whose log is not recorded here), and the
passband gain row fails near 1.08 V. No bench of this version sweeps the
input common mode, and a wider range comes with a later op-amp.

The 1 kΩ source costs 0.42 dB of gain against an ideal source, because it
adds to the R/2 of the input banks: the DC gain is R/(R + 2 Rs) by the
ladder's equations (tests/test_ladder.py checks it).

## Results

Every limit below is the specification's, or the project's own where the
second table says so. The corners are tt (1.8 V, 27 °C), slow (ss, 1.62 V,
−40 °C, high R and C) and fast (ff, 1.98 V, 105 °C, low R and C). Each
figure names its run, and the runs are listed at the end of this section.
The schematic column has every block as its schematic with estimated wire
loads. The extracted column has INT1 (the input integrator, one op-amp, its
eight banks and C1) extracted from its layout, and INT2 to INT4 and the bias
cell as schematics. The mismatch column gives the range over 10 fixed-seed
samples with the extracted INT1.

The generated tables of this section, the budget and the drift come from
the first version's recorded runs on commit ff06e25, before the Bessel
sub-arrays were added and before the extraction's MIM double count was
removed, and they have not been remade on the second version yet. The
second version's figures in Legendre mode, from one `.ci/run` on a clean
clone of commit 5845a57 with the T switches and the corrected extraction of
INT1 (doc/runs/5845a57-ci.csv), are in the README's results, and they differ
from the tables below by up to about 0.7% in the trimmed corner and 1.4° in
the loop margins. Use the README's figures for the circuit as it is. Bessel
mode, from the same run:

| Row | Limit | Extracted INT1: tt, slow, fast |
|---|---|---|
| Trimmed −3 dB frequency with the Bessel code, 27 °C, 1.62 to 1.98 V | 485 to 515 kHz | 498.5–498.7, 496.6–496.8, 500.8–501.3 kHz |
| −3 dB frequency with the Legendre code (reported) | 485 to 515 kHz | 498.5–498.7, 496.6–496.8, 502.7–503.2 kHz |
| Passband shape against 105/B4(s), 0.1 to 0.9 fc, −40 to 105 °C | ≤ 0.3 dB | 0.019, 0.030, 0.007 dB |
| Group-delay variation, 1 kHz to fc, −40 to 105 °C | ≤ 5% | 3.0, 3.9, 2.1% |
| Passband gain at 50 kHz, from power-up, at mid code (t = 64), untrimmed | −1 to +0.5 dB | −0.51, −0.50, −0.55 dB |
| Rejection of 2 MHz, at mid code (t = 64), untrimmed (reported) | 40 dB, not reachable | 37.0, 44.0, 29.4 dB |
| Start-up from the supply ramp, at mid code (t = 64), untrimmed | ≤ 20 µs | 6.3, 8.8, 5.2 µs |
| Input-referred noise, slow, 105 °C | ≤ 100 µV | 62.6 µV |
| DM and CM loop margins, codes 0, 64 and 127 | ≥ 45° | DM 66.8, 73.7, 60.7°; CM 65.0, 68.1, 60.2° |
| Mode change while running, 0.5 V DC in, to 1% | ≤ 20 µs | 4.1, 5.0, 3.3 µs |

HD3 is held at both ends of the supply range at every corner, in both
modes, each mode trimmed with its own code. From the same run:

| HD3, 1 Vppd at 50 kHz, trimmed (≤ −55 dBc, stretch −65) | tt | slow | fast |
|---|---|---|---|
| Legendre, 1.62 V | −93.1 dBc | −90.3 dBc | −90.1 dBc |
| Legendre, 1.98 V | −97.3 dBc | −96.6 dBc | −97.4 dBc |
| Bessel, 1.62 V | −93.3 dBc | −90.5 dBc | −88.7 dBc |
| Bessel, 1.98 V | −97.5 dBc | −96.8 dBc | −97.7 dBc |

The corners keep their own temperature (27, −40 and 105 °C) and process at
both supplies. The lowest figures are at 1.62 V and 105 °C, where an open
native switch leaks most, and the corner crossings (`make crossings`, commit
f308d40) put the worst of both modes at −87.2 dBc (sf, 105 °C, 1.62 V, Bessel).

<!-- begin results -->
*Generated by `doc/datasheet.py` from runs ff06e25-schematic, ff06e25-extracted, d42d2d7-ci (doc/runs/). Do not edit.*

| Row | Limit | Schematic: tt, slow, fast | Extracted INT1: tt, slow, fast | Mismatch, extracted INT1, run d42d2d7-ci |
|---|---|---|---|---|
| Passband gain at 50 kHz, tt, at mid code (t = 64), untrimmed | -1 to 0.5 dB | -0.48, —, — | -0.48, —, — | — |
| Passband gain at 50 kHz, every corner, at mid code (t = 64), untrimmed | -1 to 0.5 dB | -0.48, -0.456, -0.532 | -0.48, -0.46, -0.533 | — |
| Rejection of 2 MHz against 50 kHz, at mid code (t = 64), untrimmed | ≥ 40 dB | 57.9, 65.1, 50.0 | 58.3, 65.5, 50.4 | — |
| Start-up from the supply ramp, at mid code (t = 64), untrimmed | ≤ 20 µs | 6.46, 8.79, 5.41 | 6.47, 8.74, 5.42 | — |
| DM loop phase margin, least of four op-amps | ≥ 45° | 65.5, 70.1, 58.1 | 65.5, 70.1, 58.1 | — |
| CM loop phase margin, least of four op-amps | ≥ 45° | 67.7, 70.3, 62.9 | 66.9, 68.4, 62.9 | — |
| Step settling to 1%, at mid code (t = 64), untrimmed | ≤ 12 µs | 5.67, 6.92, 4.56 | 5.71, 6.97, 4.59 | — |
| Trimmed −3 dB frequency, 27 °C, 1.62 to 1.98 V | 485 to 515 kHz | 499.4 to 499.7, 499.4 to 499.7, 500.5 to 500.7 | 500.6 to 500.9, 501.5 to 501.9, 499.7 to 499.8 | — |
| Trimmed −3 dB frequency, mismatch at tt | 485 to 515 kHz | — | — | tt 500.2 to 502.0 |
| Trim reach below the mid-code corner | ≥ 18 % | 27.6, 27.6, 27.7 | 27.6, 27.6, 27.7 | — |
| Trim reach above the mid-code corner | ≥ 18 % | 63.2, 62.7, 63.7 | 63.1, 62.7, 63.7 | — |
| Largest step across a coarse boundary | ≤ 2.5 % | 0.544, 0.513, 0.567 | 0.587, 0.562, 0.62 | — |
| Largest step across a coarse boundary, mismatch at tt | ≤ 2.5 % | — | — | tt 0.451 to 0.704 |
| Input-referred noise, 1 kHz to 500 kHz, slow, 105 °C | ≤ 100 µV | —, 61.2, — | —, 61.3, — | — |
| The same, stretch limit | ≤ 70 µV | —, 61.2, — | —, 61.3, — | — |
| HD3, 1 Vppd at 50 kHz, trimmed | ≤ -55 dBc | -96.1, -90.0, -97.7 | -95.7, -90.1, -97.3 | — |
| The same, stretch limit | ≤ -65 dBc | -96.1, -90.0, -97.7 | -95.7, -90.1, -97.3 | — |
| Idle supply current, tt | ≤ 1.4 mA | 1.15, —, — | 1.15, —, — | — |
<!-- end results -->

The project's own rows, from the design review, ran in the same runs.

<!-- begin own-rows -->
*Generated by `doc/datasheet.py` from runs ff06e25-schematic, ff06e25-extracted, d42d2d7-ci (doc/runs/). Do not edit.*

| Row | Limit | Schematic: tt, slow, fast | Extracted INT1: tt, slow, fast | Mismatch, extracted INT1, run d42d2d7-ci |
|---|---|---|---|---|
| Bank HD3 alone, ±0.25 V | ≤ -70 dBc | -113.7, -110.6, -117.3 | -113.7, -110.6, -117.3 | — |
| Op-amp return to vcm from 0 V | ≤ 10 µs | 5.18, 5.73, 4.61 | 5.18, 5.73, 4.61 | — |
| Whole filter return to vcm from 0 V | ≤ 20 µs | 5.23, 5.8, 5.04 | 5.11, 5.56, 4.94 | — |
| vcm settling after the supply ramp | ≤ 2 µs | 0.587, 0.705, 0.471 | 0.587, 0.705, 0.471 | — |
| Coarse-boundary step against the bank's own step | ≤ 0.5 % | 0.389, 0.366, 0.401 | 0.401, 0.385, 0.422 | — |
| Passband shape against optimum-L, −40 to 105 °C, every supply | ≤ 0.3 dB | 0.0166 to 0.0638, 0.0634 to 0.184, 0.0962 to 0.213 | 0.0474 to 0.127, 0.135 to 0.254, 0.0555 to 0.164 | — |
| Stopband shape against optimum-L (stretch) | ≤ 0.3 dB | 0.249 to 0.336 unmet (stretch), 0.554 to 0.655 unmet (stretch), 0.193 to 0.402 unmet (stretch) | 0.179 to 0.262, 0.57 to 0.649 unmet (stretch), 0.289 to 0.485 unmet (stretch) | — |
| Code table error, 27 °C, 1.8 V | ≤ 0.4 % | 0.0433, 0.185, 0.351 | 6.22e-05, 0.218, 0.297 | — |
| Trimmed corner, mismatch at slow and fast | 485 to 515 kHz | — | — | slow 496.6 to 502.0, fast 498.2 to 500.7 |
| Coarse-boundary step, mismatch at slow and fast | ≤ 2.5 % | — | — | slow 0.426 to 0.678, fast 0.494 to 0.743 |
| DC output offset, mismatch at tt | -10 to 10 mV | — | — | tt -4.96 to 3.4 |
| DC output common mode against vcm, mismatch at tt | -30 to 30 mV | — | — | tt -6.98 to 10.6 |
<!-- end own-rows -->

The model rows compare the real-number model with the transistors at each
corner, described under "Model" below.

<!-- begin model-rows -->
*Generated by `doc/datasheet.py` from run 9985382-model (doc/runs/). Do not edit.*

| Row | Limit | Model against extracted INT1: tt, slow, fast |
|---|---|---|
| Model corner against the transistors, t = 0, 64, 127 | ≤ 2 % | 0.119, 0.0512, 0.317 |
| Largest step over all 128 codes, model | ≤ 2.5 % | 1.72, 1.73, 1.71 |
<!-- end model-rows -->

The runs behind these tables are recorded in `doc/runs/`, named by the
commit that they ran on:

| Run | What ran |
|---|---|
| ff06e25-schematic | `signoff sim signoff/javrel.toml` with every filter and block bench, `--schematic --samples 0`, on commit ff06e25 (the circuits as in this release; the model bench did not exist yet) |
| ff06e25-extracted | the same benches with INT1 extracted from its layout and the mismatch samples, on commit ff06e25 |
| 3c2bd7a-noise-slow | the noise bench at the slow corner and 105 °C, extracted INT1, which also wrote the noise density |
| d42d2d7-ci | `.ci/run` on a clean clone of commit d42d2d7, with the leaf schematics redrawn (the same circuits): both sign-off configurations ended in SIGNOFF PASS. Its nominal figures equal ff06e25-extracted's except the rejection at slow (65.465 against 65.466 dB), and its model rows equal 9985382-model's. Its mismatch samples are new draws, because the redrawn bank names its unit instances differently, and the mismatch column and the budget quote them |
| 9985382-model | `signoff sim signoff/javrel.toml model` at tt, slow and fast, extracted INT1, on commit 9985382 |
| 7214111-model-trim-curve, 7214111-model-response | `make model-records` on commit 7214111: the model's corner at every code, and its trimmed response, at each corner's own supply and temperature |

![response at each corner](plots/response.png)

*Magnitude response of the trimmed filter at each corner, from the model at
each corner's own supply and temperature, trimmed from the model's own
mid-code corner there. Made by `doc/plots.py` from run 7214111-model-response
(`make model-records`).*

## Trim procedure

Each mode is trimmed once, at 27 °C and 1.8 V, by this procedure, with
bessel low for the Legendre code and high for the Bessel code. Both modes use
the same table.

1. Set the mode and t = 64 (trim_coarse 011, trim_fine 00000).
2. Measure the −3 dB frequency f_mid of outp − outn, against its gain at
   1 kHz.
3. Compute the wanted ratio r = 500 kHz / f_mid.
4. Pick the code t whose ratio f(t)/f(64) in the table below lies nearest to
   r. Where r lies below the ratio of code 0 or above that of code 127, the
   code is clamped to that end, and the die can't reach 500 kHz.
5. Program t and keep it static. Changing the code while the filter runs
   steps the output.

`python3 -m javrel.trim --fmid F --mode legendre` (or `--mode bessel`) does
steps 3 and 4 for that mode and says whether it clamped. The table is the whole filter's own −3 dB frequency at every code at
tt, 27 °C and 1.8 V, with the drawn INT1, divided by its mid-code value. It
is not the banks' resistance ratio R(64)/R(t), from which it departs by up to
2.4% at code 127 (the committed table against the ideal bank of
`javrel/sprb.py`, as the listed miss in tests/test_trim.py prints), because the phase-lead resistors and the op-amps'
bandwidth do not scale with the code.

<!-- begin trim-table -->
*Generated by `doc/datasheet.py` from javrel/code_table.csv. Do not edit.*

| t | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.7239 | 0.7316 | 0.7387 | 0.7454 | 0.7513 | 0.7577 | 0.7629 | 0.7685 |
| 8 | 0.7733 | 0.7782 | 0.7825 | 0.7871 | 0.7911 | 0.7952 | 0.7987 | 0.8025 |
| 16 | 0.8056 | 0.8093 | 0.8123 | 0.8154 | 0.8180 | 0.8210 | 0.8237 | 0.8266 |
| 24 | 0.8289 | 0.8314 | 0.8336 | 0.8360 | 0.8379 | 0.8402 | 0.8421 | 0.8443 |
| 32 | 0.8395 | 0.8501 | 0.8593 | 0.8687 | 0.8768 | 0.8851 | 0.8926 | 0.8999 |
| 40 | 0.9067 | 0.9134 | 0.9194 | 0.9256 | 0.9314 | 0.9367 | 0.9418 | 0.9470 |
| 48 | 0.9518 | 0.9564 | 0.9606 | 0.9649 | 0.9690 | 0.9732 | 0.9769 | 0.9805 |
| 56 | 0.9839 | 0.9874 | 0.9906 | 0.9940 | 0.9971 | 1.0001 | 1.0028 | 1.0057 |
| 64 | 1.0000 | 1.0140 | 1.0277 | 1.0404 | 1.0528 | 1.0643 | 1.0754 | 1.0856 |
| 72 | 1.0963 | 1.1054 | 1.1148 | 1.1233 | 1.1319 | 1.1398 | 1.1478 | 1.1547 |
| 80 | 1.1623 | 1.1691 | 1.1758 | 1.1817 | 1.1882 | 1.1939 | 1.2000 | 1.2050 |
| 88 | 1.2107 | 1.2155 | 1.2207 | 1.2254 | 1.2305 | 1.2346 | 1.2389 | 1.2429 |
| 96 | 1.2389 | 1.2597 | 1.2813 | 1.2996 | 1.3208 | 1.3373 | 1.3555 | 1.3706 |
| 104 | 1.3892 | 1.4030 | 1.4184 | 1.4308 | 1.4468 | 1.4579 | 1.4715 | 1.4820 |
| 112 | 1.4966 | 1.5065 | 1.5181 | 1.5267 | 1.5392 | 1.5476 | 1.5575 | 1.5650 |
| 120 | 1.5770 | 1.5842 | 1.5930 | 1.5993 | 1.6095 | 1.6157 | 1.6239 | 1.6293 |
<!-- end trim-table -->

![corner against code](plots/corner_code.png)

*Corner against trim code at tt, slow and fast (each at its own supply and
temperature), from the model, and every fourth point of the code table
(transistors, tt, 27 °C, 1.8 V). Made by `doc/plots.py` from run
7214111-model-trim-curve and javrel/code_table.csv.*

## Error budget of the trimmed corner

The trimmed corner must lie within ±3% of 500 kHz. The terms below add
linearly, each taken as its worst measured figure, except the tester's
measurement error, which is an assumption that nothing here measures. The
quantisation term is taken at the largest step of the whole table (near
t = 96, where the fine step is coarsest), although the corners trim to codes
25 to 103. The mismatch term compares each sample's trimmed corner with the
nominal die's at the same corner, so it also holds each sample's own
quantisation, and the two terms overlap. The sum is therefore an upper bound,
and the last line gives what the simulations actually reached.

<!-- begin budget -->
*Generated by `doc/datasheet.py` from runs ff06e25-extracted and d42d2d7-ci and javrel/code_table.csv. Do not edit.*

| Term | Figure | Source |
|---|---|---|
| Quantisation, half the largest step of the code table | ±0.86% | javrel/code_table.csv |
| Code table against the die, worst corner (row table_error) | ±0.30% | run ff06e25-extracted |
| Supply, 1.62 to 1.98 V against 1.8 V, trimmed, worst corner | ±0.06% | run ff06e25-extracted |
| Mismatch, 10 samples at tt, slow and fast, against the nominal die | ±1.04% | run d42d2d7-ci |
| Tester's measurement of f_mid (assumed, not measured here) | ±0.50% | assumption |
| Sum | ±2.74% | against ±3% |
| Worst trimmed corner simulated, every corner, supply and sample | 0.68% from 500 kHz | runs ff06e25-extracted and d42d2d7-ci |
<!-- end budget -->

## Untrimmed spread and drift

The untrimmed corner is the mid-code corner at 27 °C and 1.8 V. The drift is
the change of the trimmed corner from its 27 °C value at the same supply. The
drift comes mostly from the temperature coefficient of res_high_po, and the
trim does not correct it: at 105 °C the trimmed corner lies just outside ±3%.

Two caveats apply to every drift figure. About a third of the simulated drift
(near −145 ppm/K on the corner) is not explained by the kit's res_high_po
coefficients, which account for 55 to 70% of it by the design plan's
estimate (not a run of this project), and its cause is not identified. And ngspice evaluates pow() of a negative base in a
behavioural expression as a positive number, while the kit's res_high_po end
resistance is such an expression in (|V| − 1.7), so the simulated ends and
their temperature behaviour are not what the kit's model intends. Treat the
drift as a simulation of the kit's netlist as ngspice reads it.

<!-- begin drift -->
*Generated by `doc/datasheet.py` from run ff06e25-extracted (doc/runs/). Do not edit.*

| Corner | Untrimmed corner | Over mismatch | Code picked | Drift at −40 °C | Drift at 105 °C |
|---|---|---|---|---|---|
| tt | 461.3 kHz | 460.28 to 462.87 kHz (codes 70 to 71) | 71 | 2.25 to 2.27% | -3.54 to -3.5% |
| slow | 366.4 kHz | 365.61 to 367.63 kHz (codes 102 to 103) | 103 | 2.25 to 2.26% | -3.54 to -3.53% |
| fast | 601.4 kHz | 600.02 to 603.28 kHz (codes 24 to 26) | 25 | 2.2 to 2.24% | -3.5 to -3.45% |

Figures from run ff06e25-extracted. The drift spans the three supplies, and the mismatch column 10 samples.
<!-- end drift -->

![drift](plots/drift.png)

*Trimmed corner against temperature at each corner and supply, with the code
trimmed at 27 °C and 1.8 V. The shaded band is 500 kHz ±3%. Made by
`doc/plots.py` from run ff06e25-extracted.*

## Noise, distortion, supply current and start-up

These are in the results table above. The input-referred noise is integrated
from 1 kHz to 500 kHz at the slow corner and 105 °C, where it is largest,
with the procedure's code. HD3 is taken from a 1 Vppd 50 kHz input in
transient. The supply current is taken in the idle window of the function
bench, before the tones start. Start-up runs from the supply ramp with the
input held at 0 V until the ramp ends, which is the hardest start.

![noise density](plots/noise_density.png)

*Input-referred noise density at the slow corner and 105 °C, trimmed, with
the 1 kΩ source resistors. Made by `doc/plots.py` from run
3c2bd7a-noise-slow (the noise bench's `noise_density.txt`).*

The loop margins are those of each op-amp in its own integrator, with the
differential loop broken at the op-amp's outputs (oap, oan) and the
common-mode loop at the cmo–cmc wire, at codes 0, 31, 64, 96 and 127.

## vcm and the input common mode

vcm is a monitor of the internal VDD/2 reference, whose source is the
divider itself, about 117 kΩ. Never load it: a DC load or a sampling
capacitor on vcm moves the common mode of all four op-amps. Drive the input
at a common mode of VDD/2. The output common mode is vcm.

## Layout

![integ_in layout](plots/integ_in_layout.png)

*integ_in as drawn by `layout/integ_in.tcl`, pictured by `make layout-png`.*

The input integrator integ_in (one op-amp, its eight banks, the C1 array with
the Bessel sub-arrays and their switches, and the two phase-lead resistors)
is drawn, 387 × 270 µm (0.105 mm²). It is clean in KLayout's and Magic's DRC
decks and matches its schematic in LVS (`signoff run signoff/integ_in.toml`).
INT2 to INT4 and the bias cell are schematics, so the area of the whole
filter is not known yet. Magic's extraction puts 627 fF between each C1's
plate nets beside the MIM devices' own, most of which is the plates'
capacitance counted a second time (design review R14). The drawn INT1 is
therefore simulated on `make mim`'s netlist, which removes one lone kit
unit's plate coupling per MIM device (577.9 fF on each C1 and 258.0 fF on
each Bessel sub-array), so the drawn C1 differs from the schematic's only by
its wiring. The code table (commit 0627741) and the model's parameter files
(commit f308d40) were made on that netlist, with the T switches drawn, while the generated tables of
the results, the budget and the drift are still the first version's.

## Model

`model/javrel.sv` is a real-number SystemVerilog model of the filter with the
top's pins, for chip simulations. It holds the leapfrog state equations of the
four integrators: each op-amp as one pole (A0, GBW), each bank as its
resistance R(t) per code with the lag that its switches add, and each
feedback network as C in series with its phase-lead resistor. The parameters
of one corner come from a file that the model bench (`bench/model.py`)
writes from block simulations at that corner: the bank alone at every code,
each op-amp in its own integrator, and C and the phase-lead resistor fitted
to each integrator's response at 500 kHz. `model/params/` holds the files for
tt, slow and fast, made by `make model-params`.

To use it, compile `model/javrel.sv` and `model/javrel_measure.sv` with your
testbench in Icarus Verilog (`iverilog -g2012`) and give the file of the
corner that you want with `+javrel_params=model/params/tt.params` (or the
module's `PARAMS` string parameter). Drive inp, inn, ibias, vdd and vss as
real values and the trim pins as logic. The model steps every 2 ns (its
`STEP` parameter), and its outputs change only at those steps. The input is
taken as if driven through 1 kΩ per side, as in every bench (`SOURCE_OHMS`).
An X or Z on any trim pin is reported with `$error` and drives both outputs
to NaN until the pins are legal again. A VDD outside 1.62 to 1.98 V or an
ibias outside 9 to 11 µA gives one `$warning`, and a missing or garbled
parameter file stops the simulation.

The model's own figures are in the model rows above, and in the plots of the
corner against code and of the response. At the highest codes, where the
banks' lag is shortest, it takes each 2 ns step in two or four RK4 steps.

The model leaves out noise, distortion, start-up, the supply (VDD only sets
vcm), the input common mode, the loading of vcm, and the step that a code
change gives while the filter runs. Its agreement with the transistors is
held by rows model_agreement and trim_step_model above, and
`model/javrel_tb.sv` is its self-checking testbench (`make model-tb`).

## No logic, no digital flow

The IP has no logic: the trim word goes straight from the pins to the switch
gates. It therefore has no RTL, no synthesis and no OpenROAD flow.
