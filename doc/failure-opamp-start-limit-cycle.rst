Start-up limit cycle at the slow corner
=======================================

What was seen
-------------

With the first-stage fixed loads biased from ibias, the opamp_start
testbench settled in 5.1 us at the typical corner but never settled at the
slow corner. The outputs swung between about 25 mV and 1.55 V with a period
of about 5 us for the whole 20 us run, although the common-mode phase margin
in the loops testbench was 58 deg at that corner.

Cause
-----

The CMFB amplifier runs on about 1 uA into its 5.6 pF compensation capacitor,
so cmo slews at about 0.15 V/us. When the outputs fall below about 0.1 V, the
virtual grounds of INT4 fall to about 0.4 V and the input pair turns off at
-40 C. The fixed loads then push 28 uA into each first-stage output with no
pair current to take it, and cmo has to climb from 0.9 V to about 1.25 V
before the sinks win. By the time the outputs rise, cmo overshoots, the
outputs hit the rail, and the cycle repeats.

Fix
---

Bias the fixed loads from a replica of the input pair (MR1, MR2, MRT and MRD)
instead of from ibias. The replica sees the same input common mode, so the
fixed load turns off together with the input pair. With both inputs low, the
sinks only have to lift the small CM diode current, and the second stage turns
on without a large swing of cmo. The opamp_start testbench now settles in
5.0 us at the typical corner, 5.5 us at the slow corner and 4.5 us at the
fast corner.

The failing figures come from signoff sim runs of the opamp_start and loops testbenches on an earlier cut of the op-amp, which was not committed. The figures after the fix are those of the signoff run in CI on commit bcec0bf.
