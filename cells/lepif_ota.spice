* ============================================================================
* lepif_ota.spice  cascoded current-mirror OTA, B = 2
* ============================================================================
* OUT1 follows INN, so INN is the inverting input of the whole op-amp once
* the common-source stage follows. The diode legs are cascoded like the
* output legs, so every mirror pair sees equal drain voltages.

.subckt lepif_ota VDD VSS INN INP OUT1 IBIAS VCN VCP PDI PDB

* tail
XM0   tail  IBIAS ts    VSS  sky130_fd_pr__nfet_01v8     w=104.84 l=1.00 ad=30.40 as=30.40 pd=210.26 ps=210.26  $ gm/Id 17  Id 100u  Id/W 953.8n  units 20
XS0   ts    PDB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=20.00  l=0.15 ad=5.80 as=5.80 pd=40.58 ps=40.58  $ switch  footswitch, 5 mV at 100 uA  units 4

* input pair
XM1   d1    INN   tail  VSS  sky130_fd_pr__nfet_01v8_lvt w=31.17  l=1.00 ad=9.04 as=9.04 pd=62.92 ps=62.92  $ gm/Id 15  Id 50u  Id/W 1.604u  units 8
XM2   d2    INP   tail  VSS  sky130_fd_pr__nfet_01v8_lvt w=31.17  l=1.00 ad=9.04 as=9.04 pd=62.92 ps=62.92  $ gm/Id 15  Id 50u  Id/W 1.604u  units 8

* PMOS diode legs
XM3   x3    d1    VDD   VDD  sky130_fd_pr__pfet_01v8     w=17.43  l=0.28 ad=5.05 as=5.05 pd=35.44 ps=35.44  $ gm/Id 11  Id 50u  Id/W 2.868u  units 2
XM3C  d1    VCP   x3    VDD  sky130_fd_pr__pfet_01v8     w=23.11  l=0.28 ad=6.70 as=6.70 pd=46.80 ps=46.80  $ gm/Id 12  Id 50u  Id/W 2.163u  units 2
XM4   x4    d2    VDD   VDD  sky130_fd_pr__pfet_01v8     w=17.43  l=0.28 ad=5.05 as=5.05 pd=35.44 ps=35.44  $ gm/Id 11  Id 50u  Id/W 2.868u  units 2
XM4C  d2    VCP   x4    VDD  sky130_fd_pr__pfet_01v8     w=23.11  l=0.28 ad=6.70 as=6.70 pd=46.80 ps=46.80  $ gm/Id 12  Id 50u  Id/W 2.163u  units 2

* PMOS mirror outputs, B = 2
XM5   x5    d1    VDD   VDD  sky130_fd_pr__pfet_01v8     w=34.87  l=0.28 ad=10.11 as=10.11 pd=70.32 ps=70.32  $ gm/Id 11  Id 100u  Id/W 2.868u  units 4
XM5C  OUT1  VCP   x5    VDD  sky130_fd_pr__pfet_01v8     w=46.23  l=0.28 ad=13.41 as=13.41 pd=93.04 ps=93.04  $ gm/Id 12  Id 100u  Id/W 2.163u  units 4
XM6   x6    d2    VDD   VDD  sky130_fd_pr__pfet_01v8     w=34.87  l=0.28 ad=10.11 as=10.11 pd=70.32 ps=70.32  $ gm/Id 11  Id 100u  Id/W 2.868u  units 4
XM6C  n6    VCP   x6    VDD  sky130_fd_pr__pfet_01v8     w=46.23  l=0.28 ad=13.41 as=13.41 pd=93.04 ps=93.04  $ gm/Id 12  Id 100u  Id/W 2.163u  units 4

* NMOS 1:1 mirror
XM7C  n6    VCN   y7    VSS  sky130_fd_pr__nfet_01v8     w=9.38   l=0.28 ad=2.72 as=2.72 pd=19.34 ps=19.34  $ gm/Id 12  Id 100u  Id/W 10.66u  units 2
XM7   y7    n6    VSS   VSS  sky130_fd_pr__nfet_01v8     w=11.26  l=0.50 ad=3.27 as=3.27 pd=23.10 ps=23.10  $ gm/Id 10  Id 100u  Id/W 8.883u  units 2
XM8C  OUT1  VCN   y8    VSS  sky130_fd_pr__nfet_01v8     w=9.38   l=0.28 ad=2.72 as=2.72 pd=19.34 ps=19.34  $ gm/Id 12  Id 100u  Id/W 10.66u  units 2
XM8   y8    n6    VSS   VSS  sky130_fd_pr__nfet_01v8     w=11.26  l=0.50 ad=3.27 as=3.27 pd=23.10 ps=23.10  $ gm/Id 10  Id 100u  Id/W 8.883u  units 2

* park
XPK   OUT1  PDI   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  parks OUT1 at VSS  units 1

.ends lepif_ota
