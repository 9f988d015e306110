Output kick after the OTA re-size
=================================

Symptom
-------
With the noise-sized OTA the release kick (wakeup bench, schematic) grew to 587 mV at ss_cold and 499 mV
at ff_cold, and with 5 pF on the bias line VOUT peaked 49 mV above VDD - 0.3 V at ss_cold.

Cause
-----
Two delays met at release. The 200 uA tail doubled the gate load on the IBIAS line, so the line fell
from VDD more slowly and the PBIAS leg overdrove PBIAS for longer, turning the 1.5 mA load hard on. VCN
started from VSS and took about 9 ns to reach 1.4 V through the 20 uA leg, so the NMOS cascodes were off
while XM6 overcharged the mirror gate n6 to 1.5 V, and OUT1 could not rise to hold VOUT. With an ideal
VCN the kick was 223 mV.

Fix
---
VCN is clamped to VDD in power-down by a pfet on PDB, and the VCN diode has its own footswitch, so the
cascodes conduct from the first ns and the leg draws nothing in power-down. PBIAS is decoupled by 4 pF
instead of 2 pF. The kick is now 102 to 181 mV at the five corners and the least distance of VOUT from
its range with 5 pF on the line is 82 mV (ff_hot), both on the schematic. A clamp of n6 to VSS alone
took 85 mV off the peak and was dropped.
