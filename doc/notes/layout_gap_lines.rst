Mirror nodes shorted on the OTA's gap lines
===========================================

Symptom
-------
After the OTA was redrawn for the noise sizes, `signoff run signoff/opamp.toml --only drc,lvs` was
clean in both DRC decks, but LVS found 32 nets in the layout against 33 in the schematic: d1 and d2
were one net, holding both pair drains, both cascode drains and the gates of all four PMOS mirror
devices.

Cause
-----
The OTA now has two columns above its NMOS mirror row, the input pair with the NMOS cascodes on the
left and the PMOS cascodes with the PMOS mirror on the right. The lines of d1, d2, n6 and OUT1 run in
the gap between the columns, and each takes met2 bars from both sides. A bar from the left to the d2
line and a bar from the right to the d1 line both cross the space between the two lines. There the
lower pair row's d2 strap (15.04 to 15.36 um above the block's edge) overlapped the PMOS cascodes' d1
strap (15.14 to 15.46 um), as a trace of the met2 shapes on the merged net showed.

Fix
---
The straps of the left column are drawn first, and the PMOS cascodes' straps to the gap lines take
only tracks that keep 0.14 um of met2 from every bar that came from the left. Their own nets (x3 to
x6) take the remaining tracks. LVS then matched, and both decks stayed clean.
