Release delay shortened by the bias line
========================================

Symptom
-------
With 5 pF from IBIAS to VSS, as a real bias line carries, the wakeup bench (schematic) gave a release
delay of 9 to 29 ns over the five corners. At ff_hot the summing node was still 145 mV from VREF when
RELB fell, and at ss_cold VOUT peaked at 1.38 V, 56 mV above the output range at 1.62 V.

Cause
-----
The bias line sits at VDD in power-down. At release it overdrives every NBIAS mirror, PBIAS
undershoots, and the delay source, a copy of PBIAS, charged its capacitor several times faster than
its nominal 3 uA. The same undershoot turned the output stage's load fully on while OUT1 was still
parked near VSS.

Fix
---
The delay capacitor is now charged by a pfet_01v8 of 0.42/4.0 whose gate is PDI, so its current
depends on VDD alone. PBIAS is decoupled to VDD by 2 pF instead of 1 pF, which the delay no longer
depends on. With the extracted op-amp (`signoff run signoff/lepif.toml`) RELB falls 152 ns after
release at tt and 81 to 277 ns over the five corners, equal with and without the 5 pF. With the 5 pF
the summing node is within 2.9 mV of VREF where RELB starts to fall, VOUT stays at least 137 mV inside
its range, and the wake-up settles in at most 1.22 us. The own rows wakeup_line, follower_line and
range_line hold these figures at the five corners and the crossings.

The follower error was first read at the middle of the RELB edge. With the extracted op-amp that point
caught the edge itself, coupled through the 64 um C1 switch: the summing node stood 0.5 mV from VREF
just before the edge and 8.8 mV away at its middle at ff_cold. The bench now reads the follower where
RELB falls through 90 % of VDD, and the own row c1_release still reads C1 at the middle of the edge.
