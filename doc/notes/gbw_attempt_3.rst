GBW, attempt 3: a smaller Cc
============================

Symptom
-------
The own row gbw gave 181 MHz at ff_hot against the plan's 220 MHz (doc/notes/gbw_ff_hot.rst).

Attempt
-------
Cc was cut to 0.77 pF (19.5 um) with the output stage at 1.7 and 1.95 mA and Rz at 4.5 and 5.5 um.
The GBW at ff_hot was 209 to 210 MHz, with 51.6 to 53.1 degrees at ff_cold and 50.9 to 52.0 at the
cold low-supply crossing.

Result
------
Not adopted. The GBW stayed under 220 MHz and the phase margin fell under 55 degrees at ff_cold.
