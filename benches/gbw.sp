LEPIF gbw: open-loop gain-bandwidth of lepif_opamp alone
* ============================================================================
* gbw.sp  open-loop gain of the op-amp at 10 MHz
* ============================================================================
* LFB closes the loop at DC only and CIN couples the test signal at every
* frequency of interest, so the op-amp runs open loop at its own operating
* point. Both are testbench elements, outside the macro. LFB is 1 GH, so
* that it neither loads VOUT nor feeds back at the 10 Hz point where the DC
* gain is read.

.include fixture.inc

VS     vsrc   0      dc 0.8 ac 1
VP     pdsrc  0      dc 0

XOPAMP vdd 0 inn vref vout ibias pd   lepif_opamp
LFB    vout   inn    1g
CIN    vin    inn    1

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(inn)
ac dec 50 10 1g
let gain = v(vout) / v(inn)
meas ac gain_10meg find vm(vout) at=10meg
meas ac vin_10meg find vm(inn) at=10meg
let gbw_mhz = gain_10meg / vin_10meg * 10
let dc_gain_db = db(gain[0])
print gbw_mhz dc_gain_db
wrdata gbw.txt gain
.endc
