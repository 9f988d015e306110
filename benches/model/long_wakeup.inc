* ============================================================================
* long_wakeup.inc  filter release from power-down, 20 us record
* ============================================================================

.include ../fixture.inc

VS     vsrc   0      dc 0.84
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

XOPAMP   vdd 0 sum vref vout ibias pd   amp
XNETWORK vin sum vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(sum)
tran 1n 20u 0 0.5n
wrdata long_wakeup.txt v(vout) v(sum)
.endc
