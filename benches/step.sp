LEPIF step: 0.4 to 1.2 V output steps, rising and falling
* ============================================================================
* step.sp  0.8 V output steps after wake-up
* ============================================================================
* VS moves by 0.8 V over the nominal gain of 9.52 around VREF, so VOUT steps
* between 0.4 and 1.2 V. The ideal step is recomputed from the run's own R1
* and R2 + 50 Ohm.

.include fixture.inc
.include passives.inc

VS     vsrc   0      dc 0.8 pwl(0 0.842 4u 0.842 4.001u 0.758 8u 0.758 8.001u 0.842)
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.control
set wr_singlescale
set wr_vecnames
save v(vsrc) v(vout)
tran 1n 12u 0 2n
wrdata step.txt v(vsrc) v(vout)
.endc
