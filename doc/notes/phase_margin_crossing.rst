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
leg's 20 uA) were chosen; a larger Cc costs GBW. The cold low-supply crossing gives 58.7 degrees and
the five corners 59.7 to 75.0 degrees on the schematic, and the own row phase_margin_ss_cold_low of
`signoff/crossings.toml` holds the 57 degree budget there. The active current at tt is 1.76 mA.
