LEPIF dcgain: DC gain from two input levels
* ============================================================================
* dcgain.sp  DC gain at VREF +/- 20 mV
* ============================================================================

.include fixture.inc
.include passives.inc

VS     vsrc   0      dc 0.8
VP     pdsrc  0      dc 0

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.control
set wr_singlescale
set wr_vecnames
save v(vsrc) v(vout)
dc vs 0.78 0.82 0.04
wrdata dcgain.txt v(vsrc) v(vout)
.endc
