LEPIF wakeup: settling after power-down is released, 40 mV held
* ============================================================================
* wakeup.sp  release from power-down with VIN at VREF + 40 mV
* ============================================================================
* The release runs twice: with the bare IBIAS pin, and with 5 pF on the bias
* line, which sits at VDD in power-down and overdrives the mirrors at
* release. CLINE starts at 1 fF, small beside the pin's own wiring. The
* follower's error is read where RELB starts to fall, at 90 % of VDD, ahead of
* the few mV that the edge itself couples through the C1 switch. The deck
* places lepif's two blocks itself, as cells/lepif.spice does, so that the
* probe of RELB reaches the extracted op-amp.

.include fixture.inc

VS     vsrc   0      dc 0.84
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
CLINE  ibias  0      1f

XOPAMP   vdd 0 sum vref vout ibias pd   lepif_opamp
XNETWORK vin sum vout 0              lepif_network

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vout) v(vref) v(sum) v(xopamp.xpdctl.relb)

* bare pin
tran 1n 5u 0 0.5n
meas tran vdd_level find v(vdd) at=0.4u
let relb_threshold = vdd_level / 2
meas tran t_release when v(xopamp.xpdctl.relb)=$&relb_threshold fall=1
meas tran vc1_at_release find v(sum) at=t_release
meas tran vout_at_release find v(vout) at=t_release
meas tran vout_peak max v(vout) from=0.5u to=t_release
let vc1_release_mv = abs(vc1_at_release - vout_at_release) * 1e3
let release_delay_ns = (t_release - 0.501e-6) * 1e9
let kick_mv = (vout_peak - 0.8) * 1e3
print vc1_release_mv release_delay_ns kick_mv
wrdata wakeup.txt v(vout)

* 5 pF on the bias line
alter cline 5p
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
