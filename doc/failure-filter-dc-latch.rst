Whole filter held in an all-low state
=====================================

What was seen
-------------

With the first op-amp cut, the trimmed testbench measured f_mid at 109 kHz
at the typical corner, with a gain of -15.9 dB at 1 kHz, and the trim search
clamped every die to code 127. The operating point showed the four
integrators with their output common modes at 0.84, 0.45, 0.17 and 0.14 V
instead of vcm. A transient started from that operating point stayed there
for 40 us, so it was a stable state of the filter and not an artefact of
the solver. The function testbench did not show it, because the 1 us supply
ramp happened to carry the filter to the right state.

Cause
-----

Every integrator's virtual grounds follow its neighbours' outputs. Once the
outputs sit low, the NMOS input pairs are nearly off and each first-stage
load diode-connects through its CM sense resistors. The CMFB sinks could take
at most about 20 uA from each first-stage output. The second-stage PMOS then
mirrored about 53 uA, less than its 80 uA NMOS sink, so the outputs stayed
low. The op-amp start-up testbench did not see it, because its neighbour
banks are driven from vcm and pull the inputs up.

Fix
---

The op-amp's fixed first-stage loads are now biased from a replica of the
input pair, so they turn off together with the pair, and the CMFB sinks are
strong enough at full cmc to start the second stage (see the note on the
start-up limit cycle). The filter_start testbench now holds every integrator
output at 0 V in the operating point and releases it with the supply up. Its
row filter_return_to_vcm (at most 20 us) runs at every corner, and the
trim testbenches start from a plain operating point, so a state like this
one fails them too.

The failing figures come from the trimmed testbench through signoff sim and a hand-run transient from its operating point, on the first op-amp cut, which was not committed.
