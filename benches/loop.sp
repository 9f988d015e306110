LEPIF loop: phase margin of the closed filter loop by Tian's method
* ============================================================================
* loop.sp  Tian's probe between lepif_opamp and lepif_network
* ============================================================================
* The loop is broken at the op-amp output, the one wire that every signal of
* the loop crosses. Node oa is the op-amp side, vout the network and sampler
* side. VS sets VOUT near 0.4, 0.8 and 1.2 V in turn, because the margin
* moves with the output level, and each level runs with the fixture's 2 pF
* sampler and with 1 pF and 3 pF, the ends of the stated load range.

.include fixture.inc

VS     vsrc   0      dc 0.8
VP     pdsrc  0      dc 0

XOPAMP  vdd 0 sum vref oa ibias pd   lepif_opamp
XNETWORK vin sum vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network
VPROBE oa     vout   dc 0 ac 1
IPROBE 0      vout   dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vprobe)

* output levels and loads
* The 2 pF runs keep the plain file names.
set levels = ( low   mid  high  )
set inputs = ( 0.842 0.8  0.758 )
set loads  = ( 2p    1p   3p    )
set tags   = ( ""    _1p  _3p   )

foreach level 1 2 3
  alter vs dc = $inputs[$level]
  op
  let vout_level = v(vout)
  echo "vout_$levels[$level] = $&vout_level"

  foreach load 1 2 3
    alter cload = $loads[$load]
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 50 1k 10g
    wrdata loop_voltage_$levels[$level]$tags[$load].txt v(vout) i(vprobe)
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 50 1k 10g
    wrdata loop_current_$levels[$level]$tags[$load].txt v(vout) i(vprobe)
  end
end
.endc
