Offset sign of the model
========================

Symptom
-------
The model bench fits vos as V(OUT) - V(INP) of the op-amp as a DC follower, 0.077 mV at tt, but the
model followed with V(OUT) = V(INP) - vos, the opposite sign.

Cause
-----
The input stage of model/lepif_opamp.va subtracted vos from V(INP, INN). In a follower the loop
drives that difference to zero, so the output sat vos below INP.

Fix
---
The input stage adds vos to V(INP, INN). The fitted offsets are below 0.1 mV at every corner, so the
f-3dB ratio of the model bench did not move (1.0008 at tt before and after).
