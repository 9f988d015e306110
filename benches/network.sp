LEPIF network: R1, R2 and C1 of lepif_network alone
* ============================================================================
* network.sp  unit ratio and corner of the passive network
* ============================================================================
* SUM is held by VSUM, so R2, R1 and C1 are each read from the current that
* one source change leaves in VSUM or VIN. The bank is at code 32 and
* active, as the filter runs.

.include ../cells/lepif_network.spice

VDD    vdd    0      {vdd}
VPD    pd     0      0
VIN    vin    0      dc 0.9
VSUM   sum    0      dc 0.9
VOUT   out    0      dc 0.9 ac 1

* code 32
VT0    trim0  0      0
VT1    trim1  0      0
VT2    trim2  0      0
VT3    trim3  0      0
VT4    trim4  0      0
VT5    trim5  0      {vdd}

XNETWORK vin sum out 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
save i(vin) i(vsum)
dc vin 0.9 1.0 0.1
let current = i(vin)
let r2_ohm = 0.1 / (current[0] - current[1])
set r2_value = "$&r2_ohm"

dc vout 0.9 1.0 0.1
let current = i(vsum)
let r1_ohm = 0.1 / (current[1] - current[0])
let r2_ohm = $r2_value
let r_ratio = r1_ohm / r2_ohm
set r1_value = "$&r1_ohm"
set ratio_value = "$&r_ratio"

* C1 as the current through SUM at 1 MHz
ac lin 1 1meg 1meg
let r1_ohm = $r1_value
let r2_ohm = $r2_value
let r_ratio = $ratio_value
let c1_pf = imag(i(vsum)) / (2 * pi * 1e6) * 1e12
let corner_mhz = 1 / (2 * pi * r1_ohm * c1_pf * 1e-12) / 1e6
print r1_ohm r2_ohm r_ratio c1_pf corner_mhz
.endc
