Gain spread of the network
==========================

Symptom
-------
`signoff sim signoff/lepif.toml dcgain --corner tt --samples 40` (schematic) gave a DC gain of 9.01 to
9.98 with a sigma of 0.207, 2.2 % of 9.52, while gain_ratio stayed within 0.9993 to 0.9995.

Cause
-----
The R1 and R2 units were res_high_po of 1.00 x 1.91 um, a width that the kit's generators do not draw,
and their small area set the mismatch of R1/R2. gain_ratio divides by each sample's own R1/(R2 + 50),
so it cannot show the spread between two parts.

Fix
---
The units are now 2.85 x 7.52 um, which the kit draws, and R2 is still one unit with R1 ten. The sigma
over 40 seeds at tt is 0.058, 0.61 % of 9.52, on the schematic, and 0.049 (0.52 %) with the extracted
op-amp (`signoff run signoff/lepif.toml`). The own row gain_sigma holds it under 0.7 %.
