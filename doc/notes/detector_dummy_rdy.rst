Dummies on the detector's nodes
===============================

Symptom
-------
With the detector's copies first drawn in the bias block, `signoff run signoff/lepif.toml` on both
extracted cells missed dc_gain (0.969), settle_rise and settle_fall (34.8 R1 C1) and the step ratios
(1.018) at ff_cold. The model bench's swing run at tt and the trim bench at ss_hot stopped on
ngspice's gmin-stepping failures, and the command noted that the operating points of function,
dcgain, ac, step, loop, loop_codes and psrr converged only by ngspice's transient fallback. The
fallback left the quiet rail VQ at 1.83 V and SUM 1.2 mV off its DC value, so the passives measured
R1 3 % high and every ratio built on it moved.

Cause
-----
Each copy had a dummy at both ends of its own diffusion, tied to the end stripe's net. XDP's drain
end put a pfet with gate, drain and source on rdy next to it, on the latch node of the detector. With
that one device taken out of the extracted netlist by hand, the three failing runs (dcgain at
ff_cold, swing at tt, the trim's code 53 at ss_hot) converged by gmin stepping with no fallback and
gave R1 = 8364 Ohm at ff_cold, as the network bench does. A dummy with its gate on VDD and both
stripes on rdy did not help. Taking out the dummies on nd or sd as well was not needed.

Fix
---
XDP keeps its dummy on the VDD side only (`mos(..., dummies=(1, 0))`). Its rdy side faces the break
to the second half of XMP1, whose own dummy sits 0.34 um further on. dc_gain, the settling rows and
the step ratios at ff_cold, the model rows at tt and the trim rows at ss_hot were then met again
with both cells extracted, and LVS and DRC of the op-amp still pass.

The next whole run of `signoff/crossings.toml` failed the same way at ss_cold_low (dc_gain 0.976,
and the trim's code 53 at the corner ended in the fallback). There the dummies on nd and sd, three
on sd and one on nd, were the cause: with all four taken out of the netlist, or with only those on
nd or only those on sd, the run converged by gmin stepping. XDN's three units are therefore drawn
with no dummies of their own, and in the lower row the dummies of XMB0 and XMB2 face its ends across
the 0.34 um breaks. The detector's nodes rdy, nd and sd then carry no dummy, as in the first layout,
where the copies sat in the power-down block.
