* ============================================================================
* filter.inc  small-signal response of the filter
* ============================================================================

.include ../fixture.inc

VS     vsrc   0      dc 0.8 ac 1
VP     pdsrc  0      dc 0

XOPAMP   vdd 0 sum vref vout ibias pd   amp
XNETWORK vin sum vout 0              lepif_network

.control
set wr_singlescale
set wr_vecnames
save v(vout)
ac dec 200 10k 100meg
wrdata filter.txt v(vout)
.endc
