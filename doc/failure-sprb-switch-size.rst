Bank switches sized from HD3 alone
==================================

What was seen
-------------

The first sprb cell had every transmission gate at NMOS 4/0.15 and PMOS 8/0.35 (LVT, µm).
At the slow corner the bank alone gave −62.8 dBc of HD3 at code 100 and −64.2 dBc at code 96, against −70 dBc.
At tt and 27 °C the resistance at code 96 moved by 4.3 % between 1.62 V and 1.98 V, against 0.5 %.

Cause
-----

With its source at vcm, the LVT NMOS has a threshold of about 0.81 V at ss and −40 °C once body effect is counted, so at 1.62 V it is off.
The current then ran through a PMOS that was too small, and each closed coarse switch was about 2.3 kΩ.
At 27 °C the NMOS overdrive is only about 0.2 V at 1.62 V and roughly doubles at 1.98 V, so the on-resistance halves with supply.
Three closed coarse switches of about 0.9 kΩ each at 1.62 V put the whole change in the path.

Fix
---

Each PMOS now sits in its own n-well tied to the b-side node of its switch, which removes its body effect and lets it conduct at ss, −40 °C.
The coarse NMOS was widened to 240/0.15 (48 fingers) and the PMOS to 24/0.35, and the fine switches scale with their branch from 24/0.15 and 32/0.35 at branch 4.
You will then see the bank at −83.6 dBc at the slow corner (worst at code 31) and a supply change of at most 0.45 % at tt and ss, 27 °C, over every code.

Note that the wide coarse switches load node b with about 1.4 pF at code 64 and delay the bank current by 1.8° at 500 kHz at code 0.
If you shrink them, rerun bench/bank_hd3.spice at the slow corner and the supply check before you trust the code table.

The failing figures come from signoff sim runs of the bank_hd3 testbench and from hand-run DC decks of the sprb cell on an earlier cut, neither committed. After the fix, the -83.6 dBc is the signoff run in CI on commit bcec0bf. The supply change and the load on node b come from the hand-run decks, which are not committed.
