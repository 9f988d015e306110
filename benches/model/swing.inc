* ============================================================================
* swing.inc  output range of the op-amp, open loop and loaded
* ============================================================================
* Each end is two points 10 mV apart, well past the input offset, so a flat
* pair shows a saturated output. A sweep across the high-gain middle takes
* minutes to converge.

.include ../fixture.inc

VS     vsrc   0      dc 0.8
VP     pdsrc  0      dc 0
VLOAD  vload  0      0.8

XOPAMP vdd 0 vin vref vout ibias pd   amp
XLOAD  vload vload vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
set wr_singlescale
set wr_vecnames
save v(vout)
dc vs 0.76 0.77 0.01
wrdata swing_high.txt v(vout)
dc vs 0.83 0.84 0.01
wrdata swing_low.txt v(vout)
.endc
