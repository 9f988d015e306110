Swing sweep of the model bench
==============================

Symptom
-------
The first model bench at tt took 2 min 51 s. Of that, 2 min 32 s went to one deck, the open-loop DC
sweep of INN from 0.76 to 0.84 V in 0.2 mV steps that read the output limits.

Cause
-----
Open loop, the op-amp's gain is above 80 dB, so the whole output range lies within about 0.2 mV of
input. ngspice stepped through that region with gmin and source stepping at nearly every point.

Fix
---
The swing deck runs two sweeps of two points each, at 0.76 and 0.77 V and at 0.83 and 0.84 V, well
past the offset on each side. Each pair must be flat within 1 % of the range, so a pair that has not
reached the limit fails the fit rather than giving a wrong limit. The bench now takes about 23 s a
corner.
