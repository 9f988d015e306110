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
* probe of RELB reaches the extracted op-amp. Two more runs keep the 5 pF and
* start the reference IREF 0.4 us and 2 us after PD falls, as a late bias
* generator does. The range is read from PD release to the end of the run,
* and the settling from the bias's arrival. The 2 us late run also gives the
* follower's settled offset, so that each follower figure splits into its
* offset and transient parts.

.include fixture.inc

VS     vsrc   0      dc 0.84
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
CLINE  ibias  0      1f

XOPAMP   vdd 0 sum vref vout ibias pd   lepif_opamp
XNETWORK vin sum vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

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
let signed_line_mv = (sum_at_line - vref_at_line) * 1e3
set signed_line = $&signed_line_mv
wrdata wakeup_line.txt v(vout)

* IBIAS 0.4 us late, 5 pF on the bias line
alter @iref[pwl] = [ 0 0 0.9u 0 0.901u 10u ]
tran 1n 5u 0 0.5n
let arrival_late04_us = 0.9
meas tran vdd_late04 find v(vdd) at=0.4u
let relb_late04 = vdd_late04 * 0.9
meas tran t_start_late04 when v(xopamp.xpdctl.relb)=$&relb_late04 fall=1
meas tran sum_at_late04 find v(sum) at=t_start_late04
meas tran vref_at_late04 find v(vref) at=t_start_late04
meas tran peak_late04 max v(vout) from=0.5u to=5u
meas tran trough_late04 min v(vout) from=0.5u to=5u
let follower_late04_mv = abs(sum_at_late04 - vref_at_late04) * 1e3
let delay_late04_ns = (t_start_late04 * 1e6 - arrival_late04_us) * 1e3
let range_late04_mv = min(vdd_late04 - 0.3 - peak_late04, trough_late04 - 0.28) * 1e3
print arrival_late04_us follower_late04_mv delay_late04_ns range_late04_mv
let signed_late04_mv = (sum_at_late04 - vref_at_late04) * 1e3
set signed_late04 = $&signed_late04_mv
wrdata wakeup_late04.txt v(vout)

* IBIAS 2 us late, 5 pF on the bias line
alter @iref[pwl] = [ 0 0 2.5u 0 2.501u 10u ]
tran 1n 7u 0 0.5n
let arrival_late2_us = 2.5
meas tran vdd_late2 find v(vdd) at=0.4u
let relb_late2 = vdd_late2 * 0.9
meas tran t_start_late2 when v(xopamp.xpdctl.relb)=$&relb_late2 fall=1
meas tran sum_at_late2 find v(sum) at=t_start_late2
meas tran vref_at_late2 find v(vref) at=t_start_late2
meas tran peak_late2 max v(vout) from=0.5u to=7u
meas tran trough_late2 min v(vout) from=0.5u to=7u
let follower_late2_mv = abs(sum_at_late2 - vref_at_late2) * 1e3
let delay_late2_ns = (t_start_late2 * 1e6 - arrival_late2_us) * 1e3
let range_late2_mv = min(vdd_late2 - 0.3 - peak_late2, trough_late2 - 0.28) * 1e3
print arrival_late2_us follower_late2_mv delay_late2_ns range_late2_mv

* settled follower offset
* The offset is read in this run, over 30 ns that end 10 ns before RELB starts
* to fall, because the follower has had the bias for over 400 ns there, while
* the bare-pin run may release 87 ns after PD. Each transient figure is a
* follower row's signed error less this offset.
let follower_error = v(sum) - v(vref)
let offset_from = t_start_late2 - 40e-9
let offset_to = t_start_late2 - 10e-9
meas tran offset_avg avg follower_error from=$&offset_from to=$&offset_to
meas tran offset_early find follower_error at=$&offset_from
meas tran offset_late find follower_error at=$&offset_to
let follower_offset_mv = offset_avg * 1e3
let follower_drift_mv = (offset_late - offset_early) * 1e3
let follower_transient_line_mv = $signed_line - follower_offset_mv
let follower_transient_late04_mv = $signed_late04 - follower_offset_mv
let follower_transient_late2_mv = (sum_at_late2 - vref_at_late2) * 1e3 - follower_offset_mv
print follower_offset_mv follower_drift_mv
print follower_transient_line_mv follower_transient_late04_mv follower_transient_late2_mv
wrdata wakeup_late2.txt v(vout)
.endc
