* ============================================================================
* long_step.inc  0.4 to 1.2 V output steps, 8 us holds
* ============================================================================
* VS moves by 0.8 V over the nominal gain of 9.52 around VREF, as in the step
* bench. R1 and R2 come first from two DC points of VS, each as voltage over
* its own body current, and C1 as the sum of Cfix's units and of the bank
* units whose TRIM pin is high, so the settling can be given in this run's
* own R1 C1.

.include ../fixture.inc

VS     vsrc   0      dc 0.8 pwl(0 0.842 4u 0.842 4.001u 0.758 12u 0.758 12.001u 0.842)
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

XOPAMP   vdd 0 sum vref vout ibias pd   amp
XNETWORK vin sum vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
set wr_singlescale
set wr_vecnames

* passives
save v(vin) v(sum) v(vout) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) @r.xnetwork.xr2.rbody[i] @r.xnetwork.xr1a.rbody[i]
dc vs 0.78 0.82 0.04
let i2 = @r.xnetwork.xr2.rbody[i]
let i1 = @r.xnetwork.xr1a.rbody[i]
let v2 = v(vin) - v(sum)
let v1 = v(sum) - v(vout)
let r2_ohm = (v2[1] - v2[0]) / (i2[1] - i2[0])
let r1_ohm = (v1[1] - v1[0]) / (i1[1] - i1[0])

* Cfix
let c1_f = 0
let unit = 1
while unit <= 48
  let c1_f = c1_f + @c.xnetwork.xcf{$&unit}.c1[capacitance]
  let unit = unit + 1
end

* bank units that are on
let trim_code = 0
let bit = 0
let unit = 1
while bit < 6
  let pin = v(trim{$&bit})
  let level = pin[0]
  let half = v(vdd)[0] / 2
  let on = level gt half
  let trim_code = trim_code + on * 2 ^ bit
  while unit < 2 ^ (bit + 1)
    let c1_f = c1_f + on * @c.xnetwork.xcb{$&unit}.c1[capacitance]
    let unit = unit + 1
  end
  let bit = bit + 1
end

print r1_ohm r2_ohm c1_f trim_code
delete all

* steps
save v(vsrc) v(vout)
tran 1n 20u 0 1n
wrdata long_step.txt v(vsrc) v(vout)
.endc
