LEPIF active: idle supply current after wake-up
* ============================================================================
* active.sp  I(VDD) + I(IBIAS), idle at VREF
* ============================================================================

.include fixture.inc

VS     vsrc   0      dc 0.8
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.control
save i(vdd) i(vib)
tran 2n 5u 0 5n
meas tran idd_avg avg i(vdd) from=4u to=5u
meas tran ibias_avg avg i(vib) from=4u to=5u
let idd_ma = (ibias_avg - idd_avg) * 1e3
print idd_ma
.endc
