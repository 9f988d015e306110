LEPIF psrr: power-supply rejection of the filter
* ============================================================================
* psrr.sp  ripple on VDD against the signal path from VS
* ============================================================================
* PSRR is input-referred, the gain from VS to VOUT over the gain from VDD to
* VOUT at the same frequency, so a larger figure is better. The plain
* supply-to-output gain is printed beside it. VDDB, which feeds the IBIAS
* mirror of the fixture, carries no ripple, so the figures belong to the
* macro's own supply pin alone. VS holds VIN at VREF in the supply run. Both
* paths run at code 32 and again at code 63, where every bank switch couples
* its gate into SUM.

.include fixture.inc

VS     vsrc   0      dc 0.8 ac 1
VP     pdsrc  0      dc 0

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.control
save v(vout)

* signal path
ac dec 50 1k 100meg
meas ac signal_100k find vm(vout) at=100k
meas ac signal_1meg find vm(vout) at=1meg
set signal_100k = "$&signal_100k"
set signal_1meg = "$&signal_1meg"

* supply path
alter @vs[acmag] = 0
alter @vdd[acmag] = 1
ac dec 50 1k 100meg
meas ac supply_100k find vm(vout) at=100k
meas ac supply_1meg find vm(vout) at=1meg

let psrr_100k_db = db($signal_100k / supply_100k)
let psrr_1meg_db = db($signal_1meg / supply_1meg)
let vdd_gain_100k_db = db(supply_100k)
let vdd_gain_1meg_db = db(supply_1meg)
let signal_gain_100k_db = db($signal_100k)
print psrr_100k_db psrr_1meg_db vdd_gain_100k_db vdd_gain_1meg_db signal_gain_100k_db

* code 63
alterparam code = 63
reset
alter @vdd[acmag] = 0
alter @vs[acmag] = 1
ac dec 50 1k 100meg
meas ac signal_1meg_code63 find vm(vout) at=1meg
set signal_1meg_code63 = "$&signal_1meg_code63"
alter @vs[acmag] = 0
alter @vdd[acmag] = 1
ac dec 50 1k 100meg
meas ac supply_100k_code63 find vm(vout) at=100k
meas ac supply_1meg_code63 find vm(vout) at=1meg
let psrr_1meg_code63_db = db($signal_1meg_code63 / supply_1meg_code63)
let vdd_gain_1meg_code63_db = db(supply_1meg_code63)
print psrr_1meg_code63_db vdd_gain_1meg_code63_db
.endc
