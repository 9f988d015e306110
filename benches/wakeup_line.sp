LEPIF wakeup_line: release from power-down with 5 pF on the bias line
* ============================================================================
* wakeup_line.sp  the wakeup bench's 5 pF run, for its rows alone
* ============================================================================
* The same run as the second one of wakeup.sp, which keeps it for the
* follower's offset split. The rows wakeup_line, follower_line and
* range_line read this short bench, because a planted fault reruns its row's
* whole bench at every corner, one corner after another.

.include fixture.inc

VS     vsrc   0      dc 0.84
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
CLINE  ibias  0      5p

XOPAMP   vdd 0 sum vref vout ibias pd   lepif_opamp
XNETWORK vin sum vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vout) v(vref) v(sum) v(xopamp.xpdctl.relb)

tran 1n 5u 0 0.5n
meas tran vdd_line find v(vdd) at=0.4u
let relb_line = vdd_line / 2
let relb_start = vdd_line * 0.9
meas tran t_release_line when v(xopamp.xpdctl.relb)=$&relb_line fall=1
meas tran t_start_line when v(xopamp.xpdctl.relb)=$&relb_start fall=1
meas tran sum_at_line find v(sum) at=t_start_line
meas tran vref_at_line find v(vref) at=t_start_line
meas tran peak_line max v(vout) from=0.5u to=5u
meas tran trough_line min v(vout) from=0.5u to=5u
let follower_line_mv = abs(sum_at_line - vref_at_line) * 1e3
let delay_line_ns = (t_release_line - 0.501e-6) * 1e9
let range_line_mv = min(vdd_line - 0.3 - peak_line, trough_line - 0.28) * 1e3
print follower_line_mv delay_line_ns range_line_mv
wrdata wakeup_line.txt v(vout)
.endc
