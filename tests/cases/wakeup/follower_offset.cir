Known waveforms for the offset lines of the wakeup deck
* ============================================================================
* follower_offset.cir  known waveforms for the wakeup deck's offset lines
* ============================================================================
* The test puts the offset lines of benches/wakeup.sp in place of the marker
* line. SUM settles to VREF + 2.8 mV with a slow 0.4 mV rise, RELB falls in
* 10 ns from 3.1 us, and the edge pulls SUM down from there.

VREF   vref   0      0.8
VSUM   sum    0      pwl(0 0.84 2.9u 0.84 2.95u 0.8028 3.1u 0.8032 3.102u 0.799 4u 0.799)
VRELB  relb   0      pwl(0 1.8 3.1u 1.8 3.11u 0 4u 0)

.control
tran 0.5n 4u 0 0.5n
meas tran t_start_late2 when v(relb)=1.62 fall=1
meas tran sum_at_late2 find v(sum) at=t_start_late2
meas tran vref_at_late2 find v(vref) at=t_start_late2
set signed_line = -1.5
set signed_late04 = 4.25
* OFFSET LINES
quit
.endc
.end
