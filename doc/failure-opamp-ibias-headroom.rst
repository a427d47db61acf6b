ibias pin below the bias cell headroom at the slow corner
=========================================================

What was seen
-------------

With the ibias diode drawn as a pfet_01v8 of W/L = 4/4 um, the opamp_start
testbench at the slow corner showed the ibias pin at -7 mV and the op-amp
drawing 75 uA in place of about 260 uA. Widening it to 8/4 um brought the pin
to only 0.13 V.

Cause
-----

At the ss corner and -40 C the threshold of a long pfet_01v8 is about 1.17 V.
A diode carrying 10 uA then needs close to the whole 1.62 V supply, which
leaves no room for the NMOS sink in the bias cell.

Fix
---

Draw the ibias diode, its copy into the NMOS reference and the first-stage
fixed loads as pfet_01v8_lvt at L = 4 um. The pin now sits at 0.43 V at the
slow corner and 0.72 V at the typical corner.

The figures come from signoff sim runs on an earlier cut of the op-amp, which was not committed.
