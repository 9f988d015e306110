* ============================================================================
* filter.inc  small-signal response of the filter at codes 32, 0 and 63
* ============================================================================
* Each code is set with alterparam and reset, and its trim_code is read back
* from the TRIM pins, so a code that did not take shows in the log. Code 32
* keeps the plain file name.

.include ../fixture.inc

VS     vsrc   0      dc 0.8 ac 1
VP     pdsrc  0      dc 0

XOPAMP   vdd 0 sum vref vout ibias pd   amp
XNETWORK vin sum vout 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5  lepif_network

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

set codes = ( 32 0      63      )
set tags  = ( "" _code0 _code63 )

foreach index 1 2 3
  alterparam code = $codes[$index]
  reset

  * code from the pins
  op
  let trim_code = 0
  let bit = 0
  while bit < 6
    let level = v(trim{$&bit})
    let trim_code = trim_code + (level gt v(vdd) / 2) * 2 ^ bit
    let bit = bit + 1
  end
  print trim_code

  ac dec 200 10k 100meg
  wrdata filter$tags[$index].txt v(vout)
end
.endc
