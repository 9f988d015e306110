LEPIF offset: input offset in the closed filter
* ============================================================================
* offset.sp  V(INN) - V(INP) at VIN = VREF
* ============================================================================

.include fixture.inc

VS     vsrc   0      dc 0.8
VP     pdsrc  0      dc 0

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.control
op
let vos_mv = (v(xdut.sum) - v(vref)) * 1e3
print vos_mv
.endc
