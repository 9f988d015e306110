LEPIF detector_trip: where the bias-ready detector trips, from net voltages
* ============================================================================
* detector_trip.sp  bias-ready trip under a late bias
* ============================================================================
* PD falls at 0.2 us and IREF starts 0.4 us later, with 5 pF on the bias
* line, as in the late-bias runs of the wakeup bench. The line charges at
* 2 V/us, the IBIAS diode settles first, and the PBIAS leg follows behind its
* 4 pF. rdy rises where XDP overtakes the sink, and hold falls once rdy has
* swung to the inverter's threshold, while PBIAS still closes in. Device
* probes do not reach the extracted op-amp, so each current is read from its
* gate voltage: once the bias has settled, IREF steps down by 25 %, and the
* shift of that step scales the shortfall of V(PBIAS) and V(IBIAS) at either
* moment. VIN sits at VREF, so the release moves no output that couples into
* PBIAS.

.include fixture.inc

VS     vsrc   0      dc 0.8
VP     pdsrc  0      dc 0   pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
CLINE  ibias  0      5p

XOPAMP   vdd 0 sum vref vout ibias pd   lepif_opamp
XNETWORK vin sum vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(ibias) v(xopamp.pbias) v(xopamp.xpdctl.rdy) v(xopamp.xpdctl.hold)

* bias 0.4 us late, then 7.5 uA from 3 us
alter @iref[pwl] = [ 0 0 0.6u 0 0.601u 10u 3u 10u 3.001u 7.5u ]
tran 1n 4u 0 0.5n

* rise of rdy and fall of hold
meas tran vdd_level find v(vdd) at=0.1u
let rdy_low = vdd_level / 8
let hold_mid = vdd_level / 2
meas tran t_rise when v(xopamp.xpdctl.rdy)=$&rdy_low rise=1
meas tran t_trip when v(xopamp.xpdctl.hold)=$&hold_mid fall=1
meas tran pbias_at_rise find v(xopamp.pbias) at=t_rise
meas tran ibias_at_rise find v(ibias) at=t_rise
meas tran pbias_at_trip find v(xopamp.pbias) at=t_trip
meas tran ibias_at_trip find v(ibias) at=t_trip

* settled levels at 10 uA and at 7.5 uA
meas tran pbias_full avg v(xopamp.pbias) from=2.75u to=2.95u
meas tran ibias_full avg v(ibias) from=2.75u to=2.95u
meas tran pbias_part avg v(xopamp.pbias) from=3.75u to=3.95u
meas tran ibias_part avg v(ibias) from=3.75u to=3.95u
meas tran pbias_swing_full pp v(xopamp.pbias) from=2.75u to=2.95u
meas tran pbias_swing_part pp v(xopamp.pbias) from=3.75u to=3.95u
meas tran ibias_swing_full pp v(ibias) from=2.75u to=2.95u
meas tran ibias_swing_part pp v(ibias) from=3.75u to=3.95u

let rise_delay_ns  = (t_rise - 0.601e-6) * 1e9
let trip_delay_ns  = (t_trip - 0.601e-6) * 1e9
let pbias_rise_mv  = (pbias_at_rise - pbias_full) * 1e3
let pbias_trip_mv  = (pbias_at_trip - pbias_full) * 1e3
let pbias_step_mv  = (pbias_part - pbias_full) * 1e3
let pbias_drift_mv = (pbias_swing_full + pbias_swing_part) * 1e3
let ibias_rise_mv  = (ibias_full - ibias_at_rise) * 1e3
let ibias_trip_mv  = (ibias_full - ibias_at_trip) * 1e3
let ibias_step_mv  = (ibias_full - ibias_part) * 1e3
let ibias_drift_mv = (ibias_swing_full + ibias_swing_part) * 1e3
print rise_delay_ns trip_delay_ns
print pbias_rise_mv pbias_trip_mv pbias_step_mv pbias_drift_mv
print ibias_rise_mv ibias_trip_mv ibias_step_mv ibias_drift_mv
wrdata detector_trip.txt v(ibias) v(xopamp.pbias) v(xopamp.xpdctl.rdy) v(xopamp.xpdctl.hold)
.endc
