LEPIF loop: phase margin of the closed filter loop by Tian's method
* ============================================================================
* loop.sp  Tian's probe between lepif_opamp and lepif_network
* ============================================================================
* The loop is broken at the op-amp output, the one wire that every signal of
* the loop crosses. Node oa is the op-amp side, vout the network and sampler
* side. VS sets VOUT near 0.4, 0.8 and 1.2 V in turn, because the margin
* moves with the output level.

.include fixture.inc

VS     vsrc   0      dc 0.8
VP     pdsrc  0      dc 0

XOPAMP  vdd 0 sum vref oa ibias pd   lepif_opamp
XNETWORK vin sum vout 0              lepif_network
VPROBE oa     vout   dc 0 ac 1
IPROBE 0      vout   dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vprobe)

* VOUT near 0.4 V
alter vs dc = 0.842
op
let vout_low = v(vout)
print vout_low
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 50 1k 10g
wrdata loop_voltage_low.txt v(vout) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 10g
wrdata loop_current_low.txt v(vout) i(vprobe)

* VOUT near 0.8 V
alter vs dc = 0.8
op
let vout_mid = v(vout)
print vout_mid
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 50 1k 10g
wrdata loop_voltage_mid.txt v(vout) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 10g
wrdata loop_current_mid.txt v(vout) i(vprobe)

* VOUT near 1.2 V
alter vs dc = 0.758
op
let vout_high = v(vout)
print vout_high
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 50 1k 10g
wrdata loop_voltage_high.txt v(vout) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 10g
wrdata loop_current_high.txt v(vout) i(vprobe)

.endc
