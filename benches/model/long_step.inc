* ============================================================================
* long_step.inc  0.4 to 1.2 V output steps, 8 us holds
* ============================================================================
* VS moves by 0.8 V over the nominal gain of 9.52 around VREF, as in the step
* bench. R1 and R2 come first from two DC points of VS, each as voltage over
* its own body current, and C1 as the sum of its units, so the settling can
* be given in this run's own R1 C1.

.include ../fixture.inc

VS     vsrc   0      dc 0.8 pwl(0 0.842 4u 0.842 4.001u 0.758 12u 0.758 12.001u 0.842)
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

XOPAMP   vdd 0 sum vref vout ibias pd   amp
XNETWORK vin sum vout 0              lepif_network

.control
set wr_singlescale
set wr_vecnames

* passives
save v(vin) v(sum) v(vout) @r.xnetwork.xr2.rbody[i] @r.xnetwork.xr1a.rbody[i]
dc vs 0.78 0.82 0.04
let i2 = @r.xnetwork.xr2.rbody[i]
let i1 = @r.xnetwork.xr1a.rbody[i]
let v2 = v(vin) - v(sum)
let v1 = v(sum) - v(vout)
let r2_ohm = (v2[1] - v2[0]) / (i2[1] - i2[0])
let r1_ohm = (v1[1] - v1[0]) / (i1[1] - i1[0])
let c1_f = @c.xnetwork.xc1a.c1[capacitance] + @c.xnetwork.xc1b.c1[capacitance] + @c.xnetwork.xc1c.c1[capacitance] + @c.xnetwork.xc1d.c1[capacitance] + @c.xnetwork.xc1e.c1[capacitance] + @c.xnetwork.xc1f.c1[capacitance] + @c.xnetwork.xc1g.c1[capacitance] + @c.xnetwork.xc1h.c1[capacitance] + @c.xnetwork.xc1i.c1[capacitance] + @c.xnetwork.xc1j.c1[capacitance]
print r1_ohm r2_ohm c1_f
delete all

* steps
save v(vsrc) v(vout)
tran 1n 20u 0 1n
wrdata long_step.txt v(vsrc) v(vout)
.endc
