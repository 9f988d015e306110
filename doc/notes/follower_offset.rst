Follower rows that judge the offset
===================================

Symptom
-------
The own rows follower_line, follower_late04 and follower_late2 hold V(SUM) - V(VREF) to 10 mV where
RELB starts to fall. Over 40 seeds at ss_hot on the extracted op-amp the largest figure is 4.95 mV
(seed 4), and a part reaches the limit at an offset 4.2 sigma from the mean, although its follower
has settled (`make follower-spread`, doc/follower_records.rst).

Cause
-----
The rows read the follower's whole error, which is the op-amp's offset plus a step of about
-1.5 mV that the first 10 % of the RELB edge couples through the C1 switch. On a scratch copy of the
wakeup deck at tt without mismatch, V(SUM) - V(VREF) in the 2 us late run stayed within 0.01 mV of
its final value from 100 ns to 2 ns before RELB starts to fall, and stepped to -1.6 mV as the edge
began. The offset, 2.10 mV sigma at ss_hot, is therefore the larger part, and the rows judge it
beside the settling that they are meant to hold.

Fix
---
The rows stay as they are. The wakeup bench also prints the settled offset (follower_offset_mv), the
mean of V(SUM) - V(VREF) over 30 ns that end 10 ns before RELB starts to fall in the 2 us late run,
its change across that window (follower_drift_mv), and each row's signed error less that offset
(follower_transient_line_mv, follower_transient_late04_mv, follower_transient_late2_mv). A part that
misses a follower row then shows whether its offset or its release failed. tests/test_wakeup_deck.py
runs these lines of the deck on known waveforms.
