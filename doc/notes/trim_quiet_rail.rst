Supply rejection at code 63 with the first quiet rail
=====================================================

Symptom
-------
`signoff sim signoff/lepif.toml psrr` (extracted op-amp, schematic network) at the five corners gave
70.0 dB at 1 MHz at code 63 at ff_cold, against the 70 dB of the own row psrr_code63, and 74.5 dB at
code 32. The rail was two pfet_01v8 of 0.42/16 um in series (1.1 MOhm at tt, 0.7 MOhm at ff, -40 C)
with 2 pF of MIM.

Cause
-----
The bank switches are 2.3 times wider than the first trial's, so that their zero sits three times
above the loop's crossover, and their gate capacitance grew with them. At code 63 about 0.7 pF of
gate couples VQ into SUM, and the charge returns through C1, so VOUT carries about 1/30 of the ripple
on VQ. The rail's pole sat near 80 kHz at ff_cold and passed 1 MHz only 21 dB down.

Fix
---
Four pfet_01v8 of 0.42/16 um in series (2.2 MOhm at tt, 1.4 MOhm at ff, -40 C) and 3 pF of MIM move
the pole near 20 kHz. The same run then gave 76.4 dB at code 63 and 79.1 dB at code 32 at worst, both
at ff_cold. With the switches widened from 6 to 7 um units for their zero (F41), the rows of
`signoff run signoff/lepif.toml` read 75.7 and 78.6 dB, again at ff_cold.

The larger rail then took 62 to 70 us to come within 1 % of VDD at ss, 1.62 V (lepif_trim alone in a
one-off ngspice deck, VDD and PD ramped together over 10 us), which would have left the on switches
short of gate drive after a supply ramp. A pfet_01v8 of 1/0.15 um now ties VQ to VDD while PD is
high, so VQ tracks VDD through the ramp, and the rail leaves power-down settled. The psrr and
pdcurrent runs above were repeated with it and moved by less than 0.5 dB and 0.1 nA.
