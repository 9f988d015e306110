Release fit of the model
========================

Symptom
-------
The model bench fits two wake-up states, the bias ramp and the release delay, by running the
model's release until the output's follower and release times match those of the transistors.
Three versions of the fit failed to settle at some corner:

1. Measured as the entry into a 5 mV band around VREF, the follower time at ss_hot and ff_hot
   depended on where the release cut the hold short, and the two states pulled against each
   other (ss_hot: 321 ns half-way against 312 ns after six rounds).
2. Measured as the first crossing half-way to VREF, the transistors gave 0.66 ns at ff_hot, where
   the PD edge couples a glitch onto VOUT. The model cannot move that early.
3. Measured as the last crossing half-way to VREF, the open-loop gain of the planted fault
   vcp_diode_length, fitted with a second pole near 57 MHz, made the model ring about VREF at
   ff_cold. Its last crossing came 3 ns after that of the transistors, and the fault gave no
   figure there.

Cause
-----
Each measure saw something that one of the two circuits does and the other does not: the release
itself, the PD edge, or ringing. Besides, the model's dominant node sat at mid-supply in power-down,
so at enable it drove VOUT up first and only then toward VREF.

Fix
---
The follower time is the first crossing half-way from the power-down level to VREF after the
output's furthest point from VREF, so a glitch ahead of the kick and ringing after it do not move
it. The model holds its dominant node at OUT through 1 kOhm while power-down is asserted, so it
starts from the output's own level. The fit now settles at every corner, and with the fault.
