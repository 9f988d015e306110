* ============================================================================
* fixture.inc  shared LEPIF testbench fixture
* ============================================================================
* Each deck places the macro on the nodes below and defines the sources VS
* (node vsrc) and VP (node pdsrc). VDD feeds the macro alone, so I(VDD) +
* I(IBIAS) is the macro's own supply current.

.include ../cells/lepif.spice

* supplies
VDD    vdd    0      {vdd}
VDDB   vddb   0      {vdd}

* VIN through 50 Ohm, VREF and PD through 1 kOhm
RS     vsrc   vin    50
VREFS  vrefs  0      0.8
RREF   vrefs  vref   1k
RPD    pdsrc  pd     1k

* TRIM<5:0> through 1 kOhm
* One parameter sets the code, 32 unless a bench alters it; trim_mid holds
* every pin at VDD / 2 instead.
.param code = 32
.param trim_mid = 0
VT0    trims0 0      {trim_mid ? vdd / 2 : vdd * (floor(code / 1)  - 2 * floor(code / 2))}
VT1    trims1 0      {trim_mid ? vdd / 2 : vdd * (floor(code / 2)  - 2 * floor(code / 4))}
VT2    trims2 0      {trim_mid ? vdd / 2 : vdd * (floor(code / 4)  - 2 * floor(code / 8))}
VT3    trims3 0      {trim_mid ? vdd / 2 : vdd * (floor(code / 8)  - 2 * floor(code / 16))}
VT4    trims4 0      {trim_mid ? vdd / 2 : vdd * (floor(code / 16) - 2 * floor(code / 32))}
VT5    trims5 0      {trim_mid ? vdd / 2 : vdd * (floor(code / 32) - 2 * floor(code / 64))}
RT0    trims0 trim0  1k
RT1    trims1 trim1  1k
RT2    trims2 trim2  1k
RT3    trims3 trim3  1k
RT4    trims4 trim4  1k
RT5    trims5 trim5  1k

* IBIAS from a pfet_01v8 mirror on the same supply
IREF   pg     0      10u
XMR1   pg     pg     vddb  vddb  sky130_fd_pr__pfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2   ibm    pg     vddb  vddb  sky130_fd_pr__pfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VIB    ibm    ibias  0

* sampler load
CLOAD  vout   0      2p
