* ============================================================================
* long_step.inc  0.4 to 1.2 V output steps, 8 us holds
* ============================================================================
* VS moves by 0.8 V over the nominal gain of 9.52 around VREF, as in the step
* bench. R1 and R2 come first from two DC points of VS, and C1 from one AC
* point, as in passives.inc, so the settling can be given in this run's own
* R1 C1.

.include ../fixture.inc

VS     vsrc   0      dc 0.8 pwl(0 0.842 4u 0.842 4.001u 0.758 12u 0.758 12.001u 0.842)
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

XOPAMP   vdd 0 sum vref vout ibias pd   amp
XNETWORK vin sum vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
set wr_singlescale
set wr_vecnames

* passives
let acmag_vs = @vs[acmag]
save v(vin) v(sum) v(vout) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vs)
dc vs 0.78 0.82 0.04
let current = -i(vs)
let v2 = v(vin) - v(sum)
let v1 = v(sum) - v(vout)
let r2_ohm = (v2[1] - v2[0]) / (current[1] - current[0])
let r1_ohm = (v1[1] - v1[0]) / (current[1] - current[0])
let trim_code = 0
let bit = 0
while bit < 6
  let pin = v(trim{$&bit})
  let half = v(vdd)[0] / 2
  let on = pin[0] gt half
  let trim_code = trim_code + on * 2 ^ bit
  let bit = bit + 1
end
set r1_value = "$&r1_ohm"
set r2_value = "$&r2_ohm"
set code_value = "$&trim_code"
alter @vs[acmag] = 1
ac lin 1 200k 200k
let r1_ohm = $r1_value
let r2_ohm = $r2_value
let trim_code = $code_value
let across = v(vout) - v(sum)
let feedback = -((v(vin) - v(sum)) / r2_ohm + across / r1_ohm)
let c1_f = imag(feedback / across) / (2 * pi * 200e3)
alter @vs[acmag] = acmag_vs
print r1_ohm r2_ohm c1_f trim_code
delete all

* steps
save v(vsrc) v(vout)
tran 1n 20u 0 1n
wrdata long_step.txt v(vsrc) v(vout)
.endc
