* ============================================================================
* lepif_ota.spice  cascoded current-mirror OTA, B = 1
* ============================================================================
* OUT1 follows INN, so INN is the inverting input of the whole op-amp once
* the common-source stage follows. The diode legs are cascoded like the
* output legs, so every mirror pair sees equal drain voltages.
*
* The pair carries 100 uA a side for 1.5 mS, so B = 1 keeps the GBW of a
* B = 2 design at half the pair current while every mirror device's noise is
* referred through gm/gm1 of 0.4 to 0.67. The PMOS mirrors stop at gm/Id 10
* and L 0.35: a lower gm/Id raises their Vsg and leaves the pair too little
* Vds at ss, 1.62 V, -40 C, and a longer L pulls the pole of d1, which every
* signal crosses, under the crossover. The NMOS mirror carries the flicker
* noise, which falls with L in this kit far more than with W, so it runs at
* L 4; it sits on one signal path only, so its 1.5 pF gate load costs a
* doublet rather than margin.

.subckt lepif_ota VDD VSS INN INP OUT1 IBIAS VCN VCP PDI PDB

* tail
XM0   tail  IBIAS ts    VSS  sky130_fd_pr__nfet_01v8     w=209.68 l=1.00 ad=60.81 as=60.81 pd=419.94 ps=419.94  $ gm/Id 17  Id 200u  Id/W 953.8n  units 40
XS0   ts    PDB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=40.00  l=0.15 ad=11.60 as=11.60 pd=80.58 ps=80.58  $ switch  footswitch, 5 mV at 200 uA  units 8

* input pair
XM1   d1    INN   tail  VSS  sky130_fd_pr__nfet_01v8_lvt w=62.34  l=1.00 ad=18.08 as=18.08 pd=125.26 ps=125.26  $ gm/Id 15  Id 100u  Id/W 1.604u  units 16
XM2   d2    INP   tail  VSS  sky130_fd_pr__nfet_01v8_lvt w=62.34  l=1.00 ad=18.08 as=18.08 pd=125.26 ps=125.26  $ gm/Id 15  Id 100u  Id/W 1.604u  units 16

* PMOS diode legs
XM3   x3    d1    VDD   VDD  sky130_fd_pr__pfet_01v8     w=32.07  l=0.35 ad=9.30 as=9.30 pd=64.72 ps=64.72  $ gm/Id 10  Id 100u  Id/W 3.118u  units 8
XM3C  d1    VCP   x3    VDD  sky130_fd_pr__pfet_01v8     w=46.23  l=0.28 ad=13.41 as=13.41 pd=93.04 ps=93.04  $ gm/Id 12  Id 100u  Id/W 2.163u  units 4
XM4   x4    d2    VDD   VDD  sky130_fd_pr__pfet_01v8     w=32.07  l=0.35 ad=9.30 as=9.30 pd=64.72 ps=64.72  $ gm/Id 10  Id 100u  Id/W 3.118u  units 8
XM4C  d2    VCP   x4    VDD  sky130_fd_pr__pfet_01v8     w=46.23  l=0.28 ad=13.41 as=13.41 pd=93.04 ps=93.04  $ gm/Id 12  Id 100u  Id/W 2.163u  units 4

* PMOS mirror outputs, B = 1
XM5   x5    d1    VDD   VDD  sky130_fd_pr__pfet_01v8     w=32.07  l=0.35 ad=9.30 as=9.30 pd=64.72 ps=64.72  $ gm/Id 10  Id 100u  Id/W 3.118u  units 8
XM5C  OUT1  VCP   x5    VDD  sky130_fd_pr__pfet_01v8     w=46.23  l=0.28 ad=13.41 as=13.41 pd=93.04 ps=93.04  $ gm/Id 12  Id 100u  Id/W 2.163u  units 4
XM6   x6    d2    VDD   VDD  sky130_fd_pr__pfet_01v8     w=32.07  l=0.35 ad=9.30 as=9.30 pd=64.72 ps=64.72  $ gm/Id 10  Id 100u  Id/W 3.118u  units 8
XM6C  n6    VCP   x6    VDD  sky130_fd_pr__pfet_01v8     w=46.23  l=0.28 ad=13.41 as=13.41 pd=93.04 ps=93.04  $ gm/Id 12  Id 100u  Id/W 2.163u  units 4

* NMOS 1:1 mirror
XM7C  n6    VCN   y7    VSS  sky130_fd_pr__nfet_01v8     w=17.57  l=0.28 ad=5.10 as=5.10 pd=35.72 ps=35.72  $ gm/Id 15  Id 100u  Id/W 5.691u  units 4
XM7   y7    n6    VSS   VSS  sky130_fd_pr__nfet_01v8     w=32.63  l=4.00 ad=9.46 as=9.46 pd=65.84 ps=65.84  $ gm/Id 6  Id 100u  Id/W 3.064u  units 4
XM8C  OUT1  VCN   y8    VSS  sky130_fd_pr__nfet_01v8     w=17.57  l=0.28 ad=5.10 as=5.10 pd=35.72 ps=35.72  $ gm/Id 15  Id 100u  Id/W 5.691u  units 4
XM8   y8    n6    VSS   VSS  sky130_fd_pr__nfet_01v8     w=32.63  l=4.00 ad=9.46 as=9.46 pd=65.84 ps=65.84  $ gm/Id 6  Id 100u  Id/W 3.064u  units 4

* park
XPK   OUT1  PDI   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  parks OUT1 at VSS  units 1

.ends lepif_ota
