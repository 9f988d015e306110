* ============================================================================
* twotone.inc  two tones through the filter, long record
* ============================================================================
* The wrapper sets tone_a and tone_b (V peak at VS) and freq_a and freq_b.
* A zero tone_b gives the one-tone THD record. PD is held low from the start,
* so the operating point is the active filter and the record begins settled
* but for the sources' own start.

.include ../fixture.inc

VS     vsrc   vtone  dc 0.8 sin(0.8 {tone_a} {freq_a})
VTONE  vtone  0      dc 0   sin(0 {tone_b} {freq_b})
VP     pdsrc  0      dc 0

XOPAMP   vdd 0 sum vref vout ibias pd   amp
XNETWORK vin sum vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.options reltol=1e-6 vntol=1e-9 abstol=1e-13
.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 2n 210u 0 2n
wrdata twotone.txt v(vout)
.endc
