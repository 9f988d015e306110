Phase margin at code 63 at the cold low-supply crossing
=======================================================

Symptom
-------
With the C1 bank in the schematic network, `signoff sim signoff/crossings.toml loop --corner
ss_cold_low` (extracted op-amp) gave 55.2 degrees at code 63 with 3 pF on VOUT, the least of the three
output levels, against the 55 degrees of the own row phase_margin_code63. At code 32 the same run gave
59.9 degrees with 2 pF and 56.4 with 3 pF, about 2 degrees under the figures before the bank.

Cause
-----
The bank's shared bottom plate (206 fF, estimated) and its wiring load OUT beyond the old C1's 145 fF,
and code 63 raises C1 to 22 pF, which lifts the feedback factor near the crossover. The switches
themselves were not the cause: doubling every switch's width, so that its zero rose twofold, lowered
the margin at code 63 to 54.8 degrees in the same run.

Fix
---
Rz went from 6 to 7 um of res_high_po (827 to 941 Ohm at tt), moving its zero down to meet the lower
output pole. The same runs on the redrawn op-amp gave 58.0 degrees at code 63 and 62.8 degrees at code
32 with 2 pF at ss_cold_low, 58.9 degrees at code 63 at ff_cold_lv, and 3 degrees more at every corner
of lepif.toml. The step settled in 4.94 R1C1 at ss_hot as before, the GBW moved by less than 1 MHz, and
`signoff run signoff/opamp.toml` passed with the cell's area unchanged. With the switches then
widened from 6 to 7 um units, so that their zero stays three times above the crossover with high
passives too, `signoff run signoff/crossings.toml` gives 57.8 degrees at code 63 at ss_cold_low.
