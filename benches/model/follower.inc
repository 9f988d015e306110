* ============================================================================
* follower.inc  0.4 V steps of the op-amp as a follower
* ============================================================================

.include ../fixture.inc

VS     vsrc   0      dc 0.6 pwl(0 0.6 100n 0.6 101n 1.0 400n 1.0 401n 0.6)
VP     pdsrc  0      dc 0
VLOAD  vload  0      0.8

XOPAMP vdd 0 vout vin vout ibias pd   amp
XLOAD  vload vload vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 0.1n 700n 0 0.1n
wrdata follower.txt v(vout)
.endc
