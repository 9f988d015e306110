* ============================================================================
* release.inc  filter release from power-down with 40 mV held
* ============================================================================
* The deck runs at code 63. Every bank unit is on in power-down, so at any
* lower code the bits that turn off just after the PD edge kick SUM, and
* the model's follower would be timed on that kick instead of its own bias
* ramp. The code is read back from the TRIM pins at the first time point.

.include ../fixture.inc

VS     vsrc   0      dc 0.84
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

XOPAMP   vdd 0 sum vref vout ibias pd   amp
XNETWORK vin sum vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
alterparam code = 63
reset
tran 1n 2u 0 0.5n

* code from the pins
let trim_code = 0
let bit = 0
while bit < 6
  let pin = v(trim{$&bit})
  let trim_code = trim_code + (pin[0] gt v(vdd)[0] / 2) * 2 ^ bit
  let bit = bit + 1
end
print trim_code

wrdata release.txt v(vout)
.endc
