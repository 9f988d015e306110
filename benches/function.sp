LEPIF function: wake-up, then two tones against the ideal filter
* ============================================================================
* function.sp  two-tone response after wake-up
* ============================================================================

.include fixture.inc
.include passives.inc

* tones of 20 mV at 100 kHz and 10 MHz on VIN, around VREF
VS     vsrc   vtone  dc 0.8  sin(0.8 20m 100k)
VS2    vtone  0      dc 0    sin(0 20m 10meg)
VP     pdsrc  0      dc 0    pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.control
set wr_singlescale
set wr_vecnames
save v(vsrc) v(vout)
tran 2n 26u 0 2n
wrdata function.txt v(vsrc) v(vout)
.endc
