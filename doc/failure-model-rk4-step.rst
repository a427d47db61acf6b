Model step unstable at the highest codes
========================================

What was seen
-------------

The first cut of the model integrated every code with one RK4 step of 2 ns and refused a parameter file whose smallest time constant was under about 1 ns.
It passed its testbench on the design-value file, whose bank lag is 1.5 to 2.8 ns.
The parameter files from the block simulations have a bank lag of 3.3 ns at code 0 but only 0.37 ns at code 127 at tt, 0.47 ns at slow and 0.29 ns at fast, so the model stopped at load on every corner.

Cause
-----

The bank's lag falls with the code, because the coarse switches short out the segments whose capacitance causes it.
The bank current is a state with the rate (1 + Rz G)/tau, up to 3.6e9 per second at fast, and RK4 with a real eigenvalue is stable only to 2.78 times the step.

Fix
---

The model now divides its 2 ns step into 2 or 4 RK4 steps at the codes that need it, chosen per code when the file is read, and changes the division only at the end of a whole model step so that the benches' sampling stays on multiples of 2 ns.
A file that would need more than 4 parts still stops the model, with the code and the time constant in the message.
The harness's alignment point moved from an eighth to a thirty-second of the step, between stages at every division.

While making the change the step length was first cached on its change only, so codes that never changed the division integrated with a step of zero and the testbench reported "no step in the response" at codes 0 to 96. The step is now taken from the port at the first stage of every RK4 step.

After the fix, `make model-tb` passes on the tt, slow and fast files, and the sweep matches javrel/ladder.py within 0.005% at codes 120 to 127 of the fast file (hand runs in the working tree just before commit 31308c1, outside CI, not recorded).
At fast the 128-code sweep takes 158 s of CPU in four slices.
