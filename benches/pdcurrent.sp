LEPIF pdcurrent: supply current with power-down held
* ============================================================================
* pdcurrent.sp  I(VDD) + I(IBIAS) with PD high
* ============================================================================
* The first run holds code 32. Three more hold codes 0 and 63 and every TRIM
* pin at VDD / 2, which no input gate may turn into a supply path.

.include fixture.inc

VS     vsrc   0      dc 0.8
VP     pdsrc  0      dc {vdd}

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.control
save i(vdd) i(vib)

* code 32
tran 10n 6u
meas tran idd_avg avg i(vdd) from=5u to=6u
meas tran ibias_avg avg i(vib) from=5u to=6u
let idd_pd_ua = (ibias_avg - idd_avg) * 1e6
print idd_pd_ua

* code 0
alterparam code = 0
reset
tran 10n 6u
meas tran idd_avg avg i(vdd) from=5u to=6u
meas tran ibias_avg avg i(vib) from=5u to=6u
let idd_pd_code0_ua = (ibias_avg - idd_avg) * 1e6
print idd_pd_code0_ua

* code 63
alterparam code = 63
reset
tran 10n 6u
meas tran idd_avg avg i(vdd) from=5u to=6u
meas tran ibias_avg avg i(vib) from=5u to=6u
let idd_pd_code63_ua = (ibias_avg - idd_avg) * 1e6
print idd_pd_code63_ua

* TRIM at VDD / 2
alterparam trim_mid = 1
reset
tran 10n 6u
meas tran idd_avg avg i(vdd) from=5u to=6u
meas tran ibias_avg avg i(vib) from=5u to=6u
let idd_pd_mid_ua = (ibias_avg - idd_avg) * 1e6
print idd_pd_mid_ua
.endc
