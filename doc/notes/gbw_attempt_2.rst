GBW, attempt 2: a wider first stage
===================================

Symptom
-------
The own row gbw gave 181 MHz at ff_hot against the plan's 220 MHz (doc/notes/gbw_ff_hot.rst).

Attempt
-------
With the mirror-node and bottom-plate loads of the review in place, the tail and every mirror of the
first stage were widened by 1.2 and 1.3 at the same gm/Id, with the output stage at 1.7 mA and Rz
swept from 5.5 to 7.5 um of length (scratch copies of the loop and gbw decks, schematic). The GBW at
ff_hot reached 217 and 235 MHz, but the phase margin fell to 47.6 and 41.3 degrees at ff_cold and
48.8 and 43.4 degrees at the cold low-supply crossing. The first stage's wider mirrors do not move
their own poles, while the crossover rises toward them.

Result
------
Not adopted. Every variant that reached 220 MHz at ff_hot left under 50 degrees at ff_cold.
