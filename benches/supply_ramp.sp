LEPIF supply_ramp: VDD ramped from 0 with PD held high and with PD low
* ============================================================================
* supply_ramp.sp  power-up of the macro from a ramped supply
* ============================================================================
* The macro and its bias mirror run from VRAMP and VRAMPB, which rise from 0
* to the corner's VDD in tramp after 0.1 us. The mirror's reference current
* ramps with them, as a bias generator on the same supply would. The
* fixture's own VDD, VDDB and mirror stay at the corner's level and feed
* nothing of the macro. VIN (VREF + 40 mV) and VREF are present from the start.
* With pdhigh = 1, PD follows the supply and is released 2 us after the ramp
* ends. With pdhigh = 0, PD stays low throughout. The four runs below must
* match RAMP_CASES in lepif/records.py.

.include fixture.inc

.param tramp  = 10u
.param pdhigh = 1
.param tup    = {0.1u + tramp}
.param trel   = {tup + 2u}

VS     vsrc   0      dc 0.84
VRAMP  vdda   0      dc 0   pwl(0 0 0.1u 0 {tup} {vdd})
VRAMPB vddba  0      dc 0   pwl(0 0 0.1u 0 {tup} {vdd})
VP     pdsrc  0      dc 0   pwl(0 0 0.1u 0 {tup} {vdd * pdhigh} {trel} {vdd * pdhigh} {trel + 1n} 0)

* bias mirror on the ramped supply
IREFA  pga    0      dc 0   pwl(0 0 0.1u 0 {tup} 10u)
XMA1   pga    pga    vddba vddba sky130_fd_pr__pfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2   ibiasa pga    vddba vddba sky130_fd_pr__pfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XOPAMP   vdda 0 sum vref vout ibiasa pd   lepif_opamp
XNETWORK vin sum vout 0 vdda pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(pd) v(vout) v(sum) v(xopamp.xpdctl.relb)

* PD high, 10 us and 1 us ramps
alterparam tramp = 10u
alterparam pdhigh = 1
reset
tran 1n 17.1u 0 2n
wrdata supply_ramp_high_10us.txt v(vdda) v(pd) v(vout) v(sum) v(xopamp.xpdctl.relb)

alterparam tramp = 1u
reset
tran 1n 8.1u 0 1n
wrdata supply_ramp_high_1us.txt v(vdda) v(pd) v(vout) v(sum) v(xopamp.xpdctl.relb)

* PD low, 10 us and 1 us ramps
alterparam tramp = 10u
alterparam pdhigh = 0
reset
tran 1n 17.1u 0 2n
wrdata supply_ramp_low_10us.txt v(vdda) v(pd) v(vout) v(sum) v(xopamp.xpdctl.relb)

alterparam tramp = 1u
reset
tran 1n 8.1u 0 1n
wrdata supply_ramp_low_1us.txt v(vdda) v(pd) v(vout) v(sum) v(xopamp.xpdctl.relb)
.endc
