Phase margin lost to dummies on the mirror nodes
================================================

Symptom
-------
The first extraction of lepif_opamp passed DRC and LVS, but the loop bench lost 13 degrees against the
schematic: 57.3 degrees at tt and 47.5 at ss_cold, where the schematic gave 70.5 and 60.7 (`signoff
sim signoff/lepif.toml loop`, with and without `--schematic`).

Cause
-----
Removing every extracted wiring capacitor from the netlist gave back only 5 degrees, so the devices
themselves were the difference. The row ends of the input cross-quad (ABBA over BAAB, one finger a
unit) fell on d1 and d2, and the one-finger cascode islands ended on d1, d2, n6 and OUT1. Each end
carried a dummy shorted to its end net, so the PMOS mirror node d1 held two lvt dummies of 7.79/1.0
and two PMOS dummies of 11.56/0.28, by hand estimate near 200 fF of gate and junction, and its
pole fell toward the crossover.

Fix
---
The input pair now has eight units a device, in rows AABBBBAA over BBAAAABB, so each pair of fingers
shares its drain and the row ends sit on tail. The cascodes are islands of two fingers around a shared
drain, so their dummies sit on the mirror nodes x3 to x6, y7 and y8. The extracted op-amp then gave
69.7 degrees at tt, within 1 degree of the schematic. No dummy is left on d1, d2, n6 or OUT1.
