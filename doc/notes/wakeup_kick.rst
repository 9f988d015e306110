Output kick at release
======================

Symptom
-------
In the wakeup bench at tt (schematic) VOUT jumped to 1.63 V for about 2 ns right after PD was released,
then returned to VREF before RELB fired. With 1.62 V of supply such a kick would leave the output range
of 0.28 to 1.32 V, and the 2 pF sampler sees it.

Cause
-----
The same PBIAS undershoot that once fired the release delay (release_delay.rst) turned the 1.3 mA load
of the output stage fully on while OUT1 was still near VSS.

Fix
---
PBIAS is decoupled to VDD by 1 pF of MIM in lepif_bias. The peak of VOUT above VREF between release and
RELB is now 196 mV at tt and 147 to 385 mV over the five corners (wakeup bench, schematic), and the own
row release_kick holds it under 500 mV. A 2 pF decoupling capacitor gave 112 mV at tt but delayed RELB
by another 15 ns.

With 5 pF on the bias line the kick left the output range again, and PBIAS is now decoupled by 2 pF
(release_timer.rst).
