C1 left charged at the cold low-supply crossing
===============================================

Symptom
-------
`signoff run signoff/crossings.toml` (schematic) gave 10.8 mV on C1 at the RELB edge at ss, 1.62 V,
-40 C with low passives, against the 10 mV of the own row c1_release. A 60 um switch first read
11.5 mV.

Cause
-----
In the follower phase the C1 switch carries the input current, 40 mV over R2 + 50 Ohm, about 42 uA
with low passives. The 40/0.15 nfet_01v8_lvt switch has about 220 Ohm there, so 9 mV stand across C1
before RELB falls. The wakeup bench took 2 ns steps, coarser than the 1 ns edge of RELB, so the value
read at the edge was off by up to 2 mV, and the 60 um reading was one such case.

Fix
---
The wakeup bench now takes 0.5 ns steps, and the switch is 64 um wide (8 units of 8 um). On the
schematic C1 then held 7.0 mV at that crossing, and the phase margin there moved by 0.1 degree. With
the extracted op-amp C1 holds 7.6 mV at that crossing and 0.08 to 5.9 mV at the five corners (`signoff
run` of crossings.toml and lepif.toml).
