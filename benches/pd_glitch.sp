LEPIF pd_glitch: short power-down pulses with 40 mV held on the input
* ============================================================================
* pd_glitch.sp  PD pulses of 1 to 200 ns on a running filter
* ============================================================================
* VIN sits at VREF + 40 mV, so C1 holds about 0.38 V when the pulse starts at
* 1 us. Each width is the pulse's length between its 50 % points, with 1 ns
* edges. The widths below must match PD_WIDTHS_NS in lepif/records.py, which
* reads one file a width. The deck places lepif's two blocks itself, so that
* the probe of RELB reaches the extracted op-amp.

.include fixture.inc

.param pdwidth = 200

VS     vsrc   0      dc 0.84
VP     pdsrc  0      dc 0   pulse(0 {vdd} 1u 1n 1n {max(pdwidth - 1, 0.001) * 1n} 1)

XOPAMP   vdd 0 sum vref vout ibias pd   lepif_opamp
XNETWORK vin sum vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(vout) v(sum) v(xopamp.xpdctl.relb)

foreach width 1 2 5 10 15 20 30 50 100 200
  alterparam pdwidth = $width
  reset
  tran 1n 6.5u 0 0.5n
  set record = pd_glitch_{$width}.txt
  wrdata $record v(vdd) v(pd) v(vout) v(sum) v(xopamp.xpdctl.relb)
end
.endc
