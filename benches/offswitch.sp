LEPIF offswitch: output offset that the off bank switches add
* ============================================================================
* offswitch.sp  VOUT over its range at codes 0 and 63
* ============================================================================
* At code 0 every bank switch is off, with OUT on one side and SUM on the
* other, and its leakage flows through R1. At code 63 every switch is on and
* holds no voltage. The difference of VOUT between the two codes, over the
* output range, is the offset that the off switches add.

.include fixture.inc

VS     vsrc   0      dc 0.8
VP     pdsrc  0      dc 0

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.control
set wr_singlescale
set wr_vecnames
save v(vout)

* VOUT from about 0.3 V to 1.68 V
alterparam code = 63
reset
dc vs 0.708 0.852 0.001

alterparam code = 0
reset
dc vs 0.708 0.852 0.001

let shift = v(vout) - dc1.v(vout)
let shift_uv_max = vecmax(abs(shift)) * 1e6
let vout_low = vecmin(v(vout))
let vout_high = vecmax(v(vout))
print shift_uv_max vout_low vout_high
.endc
