Met2 spacing at the VCN footswitch
==================================

Symptom
-------
The first drawing of the new VCN leg (diode XMN3 at 0.42/0.80 over its footswitch XSN3, and the VCN
clamp as a pfet to VDD) failed m2.2 in the kit's KLayout deck and met2.2 in Magic's rules, three and
twelve times, all along one line at the bottom of the bias block's pfet band.

Cause
-----
The footswitch's gate row faces down, so that its PDB bar can run under the pfet rows to the PDB
column. At the gate bar's centre that bar came 0.13 um from the straps on the lowest track of the
pfet rows (PBIAS) and of the diode (sn3). The diode's diffusion is 0.42 um tall, so its straps cannot
move up far.

Fix
---
The PDB bar sits 20 nm below the gate bar's centre, which still holds one via, and the sn3 strap 50 nm
above the lowest track. The diode's drain reaches its gate bar on met1, so it needs no strap of its
own beside the sn3 one. Both decks were then clean.
