* ============================================================================
* passives.inc  R1, R2 and C1 measured at the macro's own nets
* ============================================================================
* Device probes do not reach an extracted network, so the passives are taken
* from node voltages and the current of VS, which flows through R2 and R1
* alone at DC. Two DC points of VS give R2 and R1. One AC point at 200 kHz
* gives C1 as the current that R2 and R1 leave to the SUM-OUT capacitance,
* so C1 holds the on units and every extracted coupling between the two nets.

.control
let acmag_vs = @vs[acmag]
save v(vin) v(xdut.sum) v(vout) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vs)
dc vs 0.78 0.82 0.04
let current = -i(vs)
let v2 = v(vin) - v(xdut.sum)
let v1 = v(xdut.sum) - v(vout)
let r2_ohm = (v2[1] - v2[0]) / (current[1] - current[0])
let r1_ohm = (v1[1] - v1[0]) / (current[1] - current[0])

* bank code from the pins
let trim_code = 0
let bit = 0
while bit < 6
  let pin = v(trim{$&bit})
  let half = v(vdd)[0] / 2
  let on = pin[0] gt half
  let trim_code = trim_code + on * 2 ^ bit
  let bit = bit + 1
end

* C1 at 200 kHz
set r1_value = "$&r1_ohm"
set r2_value = "$&r2_ohm"
set code_value = "$&trim_code"
alter @vs[acmag] = 1
ac lin 1 200k 200k
let r1_ohm = $r1_value
let r2_ohm = $r2_value
let trim_code = $code_value
let across = v(vout) - v(xdut.sum)
let feedback = -((v(vin) - v(xdut.sum)) / r2_ohm + across / r1_ohm)
let c1_f = imag(feedback / across) / (2 * pi * 200e3)
alter @vs[acmag] = acmag_vs

let tau_ns = r1_ohm * c1_f * 1e9
print r1_ohm r2_ohm c1_f tau_ns trim_code
delete all
.endc
