Input noise of the OTA mirrors
==============================

Symptom
-------
The drawn op-amp gave 49.5 nV/rtHz at 100 kHz referred to VIN (noise bench, tt), 84 % of it flicker
noise of the NMOS 1:1 mirror XM7 and XM8 (11.26/0.5 um at gm/Id 10), whose gm exceeded the input pair's.

Cause
-----
With B = 2 and 50 uA a side, the pair's gm1 was 0.75 mS while each mirror device carried 100 uA at
gm/Id 10 or 11, so every mirror device was referred to the input through gm/gm1 of 0.73 to 1.33.

Fix and what failed on the way
------------------------------
B is now 1 with 100 uA a side, so gm1 is 1.5 mS and the GBW stays where it was. Each step below was run
on the schematic (noise bench at tt, loop bench at the five corners and the cold low-supply crossing).

1. NMOS mirror at gm/Id 5 and L 2 with the PMOS mirrors at gm/Id 10 and L 0.5: 19.8 nV/rtHz, but the
   mirror sat in triode under the old VCN, and its cascodes carried 7 nV each. Saturated, the mirror
   gave 21.6 nV/rtHz: in this kit the nfet_01v8 flicker density falls with L (21.8, 11.5 and 6.1 nV per
   device at L 1, 2 and 4 um) and hardly with W, so the mirror went to L 4 (16.9 nV/rtHz).
2. VCN lifted by a 12 kOhm res_high_po under the diode: the lift moved with the passive corner, and at
   ss, 1.62 V, 125 C with high passives XMP3 lost saturation (-39 mV) while low passives starved the
   mirror. The diode itself now runs at gm/Id 3.05 (0.42/0.80 um), which tracks the mirror's Vdsat.
3. PMOS mirrors at L 0.5: 52.3 degrees at ff_cold, because the pole of d1 fell to about 500 MHz. At
   L 0.35 the margin came back to 58.6 degrees for 17.9 nV/rtHz.
4. NMOS mirror at L 3 instead of 4: the crossover rose and ff_cold fell to 46.8 degrees, so L stayed 4.
5. Rz from 4 to 6 um of res_high_po (about 610 to 900 Ohm) lifted every margin by 5 to 6 degrees, to
   59.2 degrees with 3 pF at ff, 1.62 V, -40 C (schematic).
