* ============================================================================
* openloop.inc  open-loop gain and operating point of the op-amp
* ============================================================================
* LFB closes the loop at DC only and CIN couples the test signal, as in the
* gbw bench. OUT carries R1 and C1 to a quiet 0.8 V, which is the load that
* SUM, a virtual ground, gives it in the filter.

.include ../fixture.inc

VS     vsrc   0      dc 0.8 ac 1
VP     pdsrc  0      dc 0
VLOAD  vload  0      0.8

XOPAMP vdd 0 inn vref vout ibias pd   amp
XLOAD  vload vload vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network
LFB    vout   inn    1g
CIN    vin    inn    1

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(inn) v(vref) v(ibias) i(vdd) i(vib)
op
let idd_on_a = -i(vdd)
let vos_v = v(vout) - v(vref)
let ibias_v = v(ibias)
let ibias_a = i(vib)
print idd_on_a vos_v ibias_v ibias_a
ac dec 50 10 1g
wrdata openloop.txt v(vout) v(inn)
.endc
