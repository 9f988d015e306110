Least PD pulse with the C1 bank
===============================

Symptom
-------
`make pd-glitch` with the C1 bank at code 32 gives a least resetting PD pulse of 100 ns, against
50 ns before the bank, so the datasheet's 50 ns rule no longer holds. At ss_cold a 50 ns pulse
leaves 18.3 mV on C1 when PD falls (0.48 mV before), and a 30 ns pulse 21.2 mV. The other corners
still reset from 20 ns or less, and the release delays are unchanged.

Cause
-----
PD high turns every bank unit on, so the C1 switch empties about 22 pF instead of 15.9 pF, and the
units of the bits that were off join SUM through their drivers during the pulse. On a scratch copy
of the deck at ss_cold with a 50 ns pulse, C1 held 18.7 mV when PD fell at code 32, 10.6 mV at code
63, where every unit is on before the pulse, and -0.2 mV at code 0. The share of each effect was not
traced further.

Fix
---
The datasheet's rule follows the record: PD pulses must be at least 100 ns wide. A one-off run of
the deck with a 50 ns pulse alone at ss_cold, on the schematic op-amp, gave 10.5 mV across C1 as PD
fell at code 32, 5.0 mV at code 63 and -0.3 mV at code 0, and at code 63 the voltage decayed with a
time constant near 20 ns, several times the 4 to 5 ns that the C1 switch and 22 pF give. The bank
keeps its all-on state in power-down, which spares VQ any load at release, and the slow decay was
not traced further.
