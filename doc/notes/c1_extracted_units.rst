C1 on the drawn array
=====================

Symptom
-------
The first drawing of lepif_network kept Cfix at 48 units. Its network bench (`signoff sim
signoff/network.toml network`, extracted network alone, SUM held by a source) read C1 at code 32 as
16.739 pF at tt against the 15.904 pF that the MIM devices alone give, 5.3 % high, and the corner
R1 C1 fell to 0.951 MHz.

Cause
-----
Magic's extraction adds a capacitor between the plates of every cap_mim_m3_1 unit, beside the
device itself: 471 fF between SUM and OUT for the 48 Cfix units, 314 fF between x5 and OUT for
bit 5's 32 units, 157 fF for bit 4's 16, and likewise down to bit 0, 9.8 fF a unit in every case.
The share does not depend on how the units are joined, so it is the extraction's own term for the
unit's edge, in addition to the perimeter term of the kit's model. The sign-off simulates the
extraction, so the filter sees 0.209 pF a unit at tt.

Fix
---
Cfix is 44 units, so code 32 switches 76 units and the extracted network gives C1 = 15.906 pF at tt
(network bench, 13.99 to 17.97 pF over the corners). The schematic alone now gives 15.1 pF at
code 32. The array keeps its 7 x 16 places, with the four freed places of the top row and the last
place of the bank's row drawn as dummy units whose plates are both on OUT. The trim's step and range
scale with the same 0.209 pF, so the trim search finds its codes as before.
