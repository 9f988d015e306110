Pole listing of the gbw bench at ff_hot
=======================================

Symptom
-------
With XDP and XDN drawn in the bias block, `signoff run signoff/opamp.toml` passed, but the gbw bench
took 354 s instead of about 26 s. Its ff_hot run spent six minutes in the pole-zero analysis, gave up
once on the iteration limit and listed 1955 poles, 1401 of them in the right half plane. The other
four corners listed 15 to 17 poles in seconds, as before. The figures gbw_mhz and dc_gain_db come
from the ac analysis and did not change.

Cause
-----
The search of ngspice's pz analysis does not converge on this netlist at ff_hot, and small changes
decide the outcome. Copies of the ff_hot run, edited by hand, listed 17 poles without the dummy on
rdy, 13 without the dummy on nd, 17 without both, and 156 poles with the extracted capacitor from
IBIAS to VDD raised by 0.3 % (2.302 to 2.310 fF). Every edited copy ended within a minute. No node
of the detector floats in the operating point: rdy sits at VDD through XDP and nd at sd through XDN
and XFM.

Fix
---
The layout was left as drawn, since a change made only to move the search would hold until the next
edit of the netlist. No figure read the listing, and the rows gbw and opamp_dc_gain read the ac
analysis, so the pz analysis was removed from benches/gbw.sp. The bench again takes seconds at
every corner, and the op-amp's poles are no longer listed in its log.
