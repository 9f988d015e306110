* ============================================================================
* lepif_bias.spice  reference diode, bias mirrors, cascode bias
* ============================================================================
* Every leg is cut by a footswitch on VSS or a gate clamp to a rail, never by a
* switch at mid-rail. With the IBIAS diode cut the reference source saturates
* and the pin draws no current.

.subckt lepif_bias VDD VSS IBIAS PBIAS VCN VCP PDI PDB

* reference diode
XMB0  IBIAS IBIAS sb0   VSS  sky130_fd_pr__nfet_01v8     w=10.48  l=1.00 ad=3.04 as=3.04 pd=21.54 ps=21.54  $ gm/Id 17  Id 10u  Id/W 953.8n  units 2
XSB0  sb0   PDB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2.00   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch  footswitch, 5 mV at 10 uA  units 1

* PBIAS leg
XMB1  PBIAS IBIAS sb1   VSS  sky130_fd_pr__nfet_01v8     w=41.94  l=1.00 ad=12.16 as=12.16 pd=84.46 ps=84.46  $ gm/Id 17  Id 40u  Id/W 953.8n  units 8
XSB1  sb1   PDB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=8.00   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ switch  footswitch, 5 mV at 40 uA  units 2
XMP1  PBIAS PBIAS VDD   VDD  sky130_fd_pr__pfet_01v8     w=6.18   l=0.28 ad=1.79 as=1.79 pd=12.94 ps=12.94  $ gm/Id 8  Id 40u  Id/W 6.482u  units 2

* VCP leg, fed from NBIAS
XMB2  VCP   IBIAS sb2   VSS  sky130_fd_pr__nfet_01v8     w=20.97  l=1.00 ad=6.08 as=6.08 pd=42.52 ps=42.52  $ gm/Id 17  Id 20u  Id/W 953.8n  units 4
XSB2  sb2   PDB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=4.00   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch  footswitch, 5 mV at 20 uA  units 1
XMP2  VCP   VCP   VDD   VDD  sky130_fd_pr__pfet_01v8     w=3.92   l=1.00 ad=1.14 as=1.14 pd=8.42 ps=8.42  $ gm/Id 5  Id 20u  Id/W 5.105u  units 1

* VCN leg, fed from PBIAS
* The diode runs at the table's least gm/Id, so VCN sits near 1.28 V at tt
* and holds the noise-sized NMOS mirror 55 mV or more over its Vdsat at every
* corner, while XMP3 keeps as much at ss, 1.62 V, 125 C. VCN is held at VDD in
* power-down, so the NMOS cascodes conduct from the first ns of a release.
XMP3  VCN   PBIAS VDD   VDD  sky130_fd_pr__pfet_01v8     w=3.09   l=0.28 ad=0.90 as=0.90 pd=6.76 ps=6.76  $ gm/Id 8  Id 20u  Id/W 6.482u  units 1
XMN3  VCN   VCN   sn3   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=0.80 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gm/Id 3.05  Id 20u  Id/W 47.38u  units 1
XSN3  sn3   PDB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=4.00   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch  footswitch, 5 mV at 20 uA  units 1

* PBIAS decoupling
* At release IBIAS starts from VDD, and with 5 pF on the bias line the PBIAS
* leg overdrives for tens of ns. 4 pF to VDD keeps the PBIAS undershoot small
* enough that the 1.5 mA load does not kick VOUT out of its range while
* OUT1 is still near VSS. The tail's 40 units load the bias line, so 2 pF no
* longer does.
XCPB  PBIAS VDD         sky130_fd_pr__cap_mim_m3_1  w=44.7 l=44.7

* power-down clamps
XCP1  PBIAS PDB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  clamp to VDD  units 1
XCP2  VCP   PDB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  clamp to VDD  units 1
XCN3  VCN   PDB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  clamp to VDD  units 1

.ends lepif_bias
