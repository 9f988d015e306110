Phase margin at the cold low-supply crossing
============================================

Symptom
-------
With the bottom plates of C1 (145 fF on VOUT) and Cc (9 fF) and 15 fF more on each mirror node in the
schematics, the loop bench gave 53.7 degrees at ss, 1.62 V, -40 C with low passives, the least of the
three output levels (`signoff sim signoff/crossings.toml loop --corner ss_cold_low`, schematic). The
five corners gave 56.1 degrees at ff_cold and 56.7 at ss_hot, under the 57 degree budget.

Cause
-----
The added load lowers the output pole, and low passives leave Cc and Rz at their smallest, so the
zero of Rz sits too high to offset it. The crossover at that crossing is 262 MHz.

Fix
---
Cc, Rz and the output-stage current were swept at ff_cold, ss_hot, ss_cold_low and, for the GBW,
ff_hot (scratch copies of the same decks, schematic).

.. list-table::
   :header-rows: 1

   * - Cc side (um)
     - Rz l (um)
     - Stage 2 (mA)
     - ff_cold (deg)
     - ss_hot (deg)
     - ss_cold_low (deg)
     - GBW ff_hot (MHz)
   * - 21.1
     - 3.5
     - 1.3
     - 56.1
     - 56.7
     - 53.7
     - 181
   * - 21.1
     - 4.5
     - 1.5
     - 59.9
     - 61.4
     - 58.0
     - 181
   * - 21.1
     - 5.5
     - 1.5
     - 60.1
     - 63.9
     - 59.1
     - 181
   * - 23.0
     - 3.5
     - 1.3
     - 65.3
     - 65.1
     - 62.8
     - 153

Rz of about 800 Ohm (w = 2.85 um, l = 5.5 um) and the output stage at 1.5 mA (75 units of the PBIAS
leg's 20 uA) were chosen first; a larger Cc costs GBW. On the schematic that gave 58.7 degrees at the
cold low-supply crossing.

Once lepif_opamp was drawn, the extracted op-amp showed that choice to be fragile. At ss_cold, with
high passives, Rz near 860 Ohm put its zero so low that the loop gain stayed within 3 dB of 0 dB from
200 to 600 MHz, and the crossover ran out to 619 MHz with 14.8 degrees (`signoff sim
signoff/lepif.toml loop --corner ss_cold`, extracted op-amp). Rz was swept again on the extracted
op-amp, a layout run for each length.

.. list-table::
   :header-rows: 1

   * - Rz l (um)
     - tt (deg)
     - ss_cold (deg)
     - ss_hot (deg)
     - ff_cold (deg)
     - ff_hot (deg)
     - ss_cold_low (deg)
   * - 3.0
     - 67.9
     - 73.0
     - 61.3
     - 61.1
     - 76.3
     - 58.6
   * - 3.5
     - 69.7
     - 74.2
     - 63.1
     - 62.7
     - 78.4
     - 60.3
   * - 4.0
     - 71.1
     - 74.0
     - 64.7
     - 64.0
     - 79.9
     - 61.8
   * - 4.5
     - 71.9
     - 70.7
     - 66.2
     - 64.7
     - 80.5
     - 62.8
   * - 5.5
     - 69.7
     - 14.8
     - 68.5
     - 63.5
     - 76.1
     - 63.2

Rz is now about 610 Ohm (l = 4.0 um), where the crossover stays between 190 and 300 MHz at every
corner. `signoff run signoff/lepif.toml` gives 64.0 to 79.9 degrees over the five corners and
`signoff run signoff/crossings.toml` 61.8 degrees at the cold low-supply crossing, both with the
extracted op-amp. The active current at tt is 1.84 mA.
