* ============================================================================
* filter.inc  filter from VIN to VOUT for the trim search
* ============================================================================
* Node tread carries the circuit temperature as a voltage, so that each run's
* log shows the temperature that its devices were really evaluated at.

.include ../fixture.inc

VS     vsrc   0      dc 0.8 ac 1
VP     pdsrc  0      dc 0

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

* temperature read back
BTEMP  tread  0      v = temper
