Least PD pulse with the bias-ready release
==========================================

Symptom
-------
`make pd-glitch` on the re-sized op-amp with the bias-ready detector gave a least resetting PD pulse
of 50 ns, against 15 ns before, and the datasheet's 20 ns rule no longer held.

Cause
-----
A 20 ns pulse left 28.2 mV on C1 at ss_cold, which was not traced further. A 30 ns pulse emptied C1 but gave 89 % of the delay after a 200 ns pulse at
ss_cold, against the record's 90 %: the delay from PD falling now holds the bias's recovery up to the
detector's trip, and a short pulse lets the bias fall less, so it recovers sooner. The timer's own
part is re-armed whole in both cases.

Fix
---
The datasheet states 50 ns, the least width that passes every criterion of the record at every
corner. Measuring the delay from the detector's trip instead would judge the timer alone, and has not
been done.
