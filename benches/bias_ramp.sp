LEPIF bias_ramp: release from power-down with IBIAS ramping over 10 us
* ============================================================================
* bias_ramp.sp  release from power-down under a slowly ramping IBIAS
* ============================================================================
* IREF ramps from 0 to 10 uA in 10 us, starting as PD falls, with 5 pF on the
* bias line as in the late-bias runs of the wakeup bench. The run ends 4.5 us
* after the ramp, so VOUT settles at its final bias. VIN sits at VREF + 40 mV.

.include fixture.inc

VS     vsrc   0      dc 0.84
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
CLINE  ibias  0      5p

XOPAMP   vdd 0 sum vref vout ibias pd   lepif_opamp
XNETWORK vin sum vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(vout) v(vref) v(sum) v(xopamp.xpdctl.relb) i(vib)

alter @iref[pwl] = [ 0 0 0.501u 0 10.501u 10u ]
tran 1n 15u 0 0.5n
wrdata bias_ramp.txt v(vdd) v(pd) v(vout) v(vref) v(sum) v(xopamp.xpdctl.relb) i(vib)
.endc
