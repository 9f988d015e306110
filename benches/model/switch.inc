* ============================================================================
* switch.inc  C1 switch and supply current in power-down
* ============================================================================
* IFORCE pushes 100 uA from OUT into INN through the switch alone, since
* both stages are parked.

.include ../fixture.inc

VS     vsrc   0      dc 0.8
VP     pdsrc  0      dc {vdd}
VINN   inn    0      0.8
IFORCE 0      vout   100u

XOPAMP vdd 0 inn vref vout ibias pd   amp

.control
save v(vout) v(inn) i(vdd)
op
let r_on_ohm = (v(vout) - v(inn)) / 100u
let idd_off_a = -i(vdd)
print r_on_ohm idd_off_a
.endc
