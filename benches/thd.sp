LEPIF thd: distortion at 100 kHz and 0.8 Vpp output
* ============================================================================
* thd.sp  100 kHz sine, 0.8 Vpp at VOUT
* ============================================================================
* 42.2 mV at VIN gives 0.4 V peak at VOUT, the gain of 9.52 less 0.5 % of
* filter roll-off at a tenth of the corner.

.include fixture.inc

VS     vsrc   0      dc 0.8 sin(0.8 42.2m 100k)
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 5n 60u 0 5n
wrdata thd.txt v(vout)
.endc
