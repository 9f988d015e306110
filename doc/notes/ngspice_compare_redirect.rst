Comparison read as a redirection in ngspice
===========================================

Symptom
-------
The first passives.inc with the C1 bank printed trim_code = 28.8 at code 32, and its C1 was wrong by
the same factor.

Cause
-----
In an ngspice control line, `>` redirects the command's output to a file. `let on = level > half`
therefore set `on` to the level and wrote a file named from the rest of the line.

Fix
---
The comparison is written `level gt half`. The run then printed trim_code = 32 and C1 = 15.90 pF at tt.
