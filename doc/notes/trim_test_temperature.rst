Test temperature lost at reset
==============================

Symptom
-------
A first trial of the trim bench's test-condition deck at ss_cold set `option temp = 27` and then
the supply with `alterparam vdd = 1.8` and `reset`. The run reported 1.8 V, but the temperature read
back on node tread was -40 C, and R1 read 11.04 kOhm against 11.32 kOhm in a copy of the deck whose
header held `.temp 27`.

Cause
-----
`reset` reloads the circuit with the header's own `.temp`, which silently replaces a temperature
given by `option` before it. A parameter changed by `alterparam` survives, because `reset` is what
applies it.

Fix
---
The deck gives `alterparam vdd = 1.8` before `reset` and `option temp = 27` after it. Read back this
way, the ss_cold deck matched the edited header exactly (R1 11.32 kOhm, the same response to seven
digits), and every test-condition run of the trim bench checks that its log reads back 27 C and 1.8 V.
