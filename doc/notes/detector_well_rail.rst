Detector n ring on the power-down block's VSS rail
===================================================

Symptom
-------
Once XDP and XDN were drawn in the bias block, `signoff run signoff/opamp.toml` matched and extracted
lepif_opamp but failed DRC at one place in lepif_pdctl: difftap.3, li.3, ct.2 and m1.2 in the kit's
KLayout deck and sixteen rules in Magic's (p-tap to n-well, n-well spacing, li1 and met1 spacing,
among others), all near (24.5, 17.8) um of the block.

Cause
-----
The detector's pfet rows stand in their own n ring on top of its nfet rows. Without the XDN row the
nfet rows end at 14.1 um instead of above the VSS rail at 17.7 um, a p tap that runs from the block's
left ring to the detector's left edge. The n ring then came down across the end of the rail.

Fix
---
The pfet rows start no lower than 1.0 um above the rail (DETECTOR_RAIL_CLEAR in
`layout/lepif_opamp.py`), which leaves 1.74 um from the rail's tap to the ring's well. Both decks
were then clean, and the block kept its height.
