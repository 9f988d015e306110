LEPIF ac: -3 dB frequency of the filter
* ============================================================================
* ac.sp  small-signal response from VIN to VOUT
* ============================================================================

.include fixture.inc
.include passives.inc

VS     vsrc   0      dc 0.8 ac 1
VP     pdsrc  0      dc 0

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.control
set wr_singlescale
set wr_vecnames
save v(vout)
ac dec 200 10k 100meg
wrdata ac.txt v(vout)
.endc
