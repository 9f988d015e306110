GBW below the plan's budget
===========================

Symptom
-------
The gbw bench (lepif_opamp alone, open-loop gain at 10 MHz, 2 pF load) gives 239 MHz at tt against the
plan's 265 MHz, and 181 MHz at ff_hot against the 220 MHz floor that the plan sets at every corner. The
other corners give 227 MHz (ss_hot), 240 MHz (ss_cold) and 314 MHz (ff_cold). All figures are from
the schematic, `signoff run signoff/lepif.toml`.

Cause
-----
At tt the input device carries 47.7 uA with gm = 0.745 mS, so B gm1 / (2 pi Cc) with Cc = 0.903 pF is
263 MHz, and the bench reads 9 % less. About 5 % of that is the output stage. Its gain at 10 MHz is only
about 20, because the output conductance of M9 and M10 (near 0.6 mS) still dominates the 2 pF load
there, so the Miller integrator gives A2 / (1 + A2) of the ideal. The rest is not pinned down yet. At ff_hot gm1 falls about
17 % with temperature at the fixed 10 uA reference, and the MIM of the high corner makes Cc 11.5 %
larger. The f-3dB row, which the floor protects, is still met at ff_hot (0.963), because R1 C1 is
longest there.

Attempts
--------
1. Cc and Rz were swept with the loop and gbw benches at ff_cold, ss_hot and ff_hot (scratch runs of
   the same decks). Cc of 0.73 pF with Rz near 770 Ohm gives 222 MHz at ff_hot but 51.6 degrees of
   phase margin at ff_cold, and 0.77 pF with Rz near 660 Ohm gives 211 MHz with 54.0 degrees. The GBW spread of 1.7
   over the corners does not fit between the two budgets with a constant reference current. The design then
   kept Cc = 0.9 pF and Rz = 540 Ohm.
2. The first stage widened, doc/notes/gbw_attempt_2.rst.
3. Cc cut with a stronger output stage, doc/notes/gbw_attempt_3.rst.

Analysis
--------
The GBW follows gm1, which falls from ff_cold to ff_hot by the ratio of the temperatures in weak and
moderate inversion, 1.7 with the 10 uA reference fixed by the bench. A 220 MHz floor at ff_hot then
puts about 375 MHz at ff_cold, where the mirror and output poles leave no 55 degrees of margin. A
stronger-inversion pair would narrow the ratio to about 1.5 but needs about 0.2 V more of headroom,
which the tail does not have at 1.62 V. With the output stage at 1.5 mA and Rz near 610 Ohm the GBW of
the extracted op-amp is 169 MHz at ff_hot, 209 MHz at ss_hot and 221 to 288 MHz at the other
corners (`signoff run signoff/lepif.toml`). The row that the floor protects, f3db, is
met at every corner and crossing (0.946 at worst, ss_hot), so the own row gbw stays listed as out of reach.

The noise re-size kept B gm1 at 1.5 mS with B = 1 and Cc at 0.9 pF, but Rz went to about 900 Ohm
and the extraction puts about 40 fF between OUT and the node between Rz and Cc. The GBW of the
extracted op-amp is now 166 MHz at ff_hot, 205 MHz at ss_hot, 217 MHz at ss_cold, 219 MHz at tt and
285 MHz at ff_cold (`signoff run signoff/lepif.toml`), and f3db is 0.946 at worst (ss_hot). A smaller
Cc was not tried again, because the 3 pF load leaves 58.3 degrees at the cold low-supply crossing.
