* ============================================================================
* passives.inc  R1, R2 and C1 read from the very instances
* ============================================================================
* Two DC points of VS give each resistor as voltage over its own body current,
* at the corner, temperature and mismatch sample being run. The MIM model has
* no temperature or voltage term, so C1 is the sum of Cfix's units and of the
* bank units whose TRIM pin is high.

.control
save v(vin) v(xdut.sum) v(vout) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) @r.xdut.xnetwork.xr2.rbody[i] @r.xdut.xnetwork.xr1a.rbody[i]
dc vs 0.78 0.82 0.04
let i2 = @r.xdut.xnetwork.xr2.rbody[i]
let i1 = @r.xdut.xnetwork.xr1a.rbody[i]
let v2 = v(vin) - v(xdut.sum)
let v1 = v(xdut.sum) - v(vout)
let r2_ohm = (v2[1] - v2[0]) / (i2[1] - i2[0])
let r1_ohm = (v1[1] - v1[0]) / (i1[1] - i1[0])

* Cfix
let c1_f = 0
let unit = 1
while unit <= 48
  let c1_f = c1_f + @c.xdut.xnetwork.xcf{$&unit}.c1[capacitance]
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
    let c1_f = c1_f + on * @c.xdut.xnetwork.xcb{$&unit}.c1[capacitance]
    let unit = unit + 1
  end
  let bit = bit + 1
end

let tau_ns = r1_ohm * c1_f * 1e9
print r1_ohm r2_ohm c1_f tau_ns trim_code
delete all
.endc
