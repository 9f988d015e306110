Release delay fired during the bias start
=========================================

Symptom
-------
In the first wakeup run at tt (`signoff sim signoff/lepif.toml wakeup --corner tt`, schematic) RELB
fell 6 ns after PD was released, with a 10 uA copy of PBIAS charging 0.3 pF. VOUT was still 18 mV from
VREF at that edge, so the follower step of the wake-up had not happened.

Cause
-----
The IBIAS pin sits at VDD during power-down, because the reference source saturates once the diode
footswitch is open. At release every NBIAS mirror starts with about 1 V of overdrive, the PBIAS leg pulls
PBIAS down to 0.26 V for a few ns, and the delay source then carries several times its nominal
current. That undershoot alone charged the delay capacitor past the inverter threshold.

Fix
---
The delay source is now 3 uA (pfet_01v8 0.46/0.28 at the PBIAS density) into 0.45 pF of MIM, a
nominal delay near 130 ns, several times the charge of the undershoot. With PBIAS also decoupled to VDD
(wakeup_kick.rst), RELB now falls 55 ns after release at tt and 36 to 86 ns over the five corners, with
VOUT within 3 mV of VREF at tt (9.7 mV at ss_hot, the C1 switch drop) and 2.3 mV left on C1 (wakeup
bench, schematic). The row c1_release holds this at every corner.

With 5 pF on the bias line this delay fell to 9 to 29 ns, and the timer no longer copies the bias
(release_timer.rst).
