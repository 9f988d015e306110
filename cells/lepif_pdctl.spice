* ============================================================================
* lepif_pdctl.spice  power-down buffer, release delay, C1 switch
* ============================================================================
* RELB stays high, and C1 stays shorted, until a long PMOS held on by PDI
* has charged the delay capacitor to the inverter threshold, about 150 ns at
* tt and 80 to 280 ns over the corners. Its current depends on VDD alone, so no
* glitch of the bias lines at release can shorten the delay, which outlasts
* the bias recovery and the follower's settling.

.subckt lepif_pdctl VDD VSS PD PDI PDB INN OUT

* PD buffer
XIN1  PDB   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  PD input inverter  units 1
XIP1  PDB   PD    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2.00   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch  PD input inverter  units 1
XIN2  PDI   PDB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2.00   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch  drives the clamps  units 1
XIP2  PDI   PDB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=4.00   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch  drives the clamps  units 1

* release delay
XMD   dly   PDI   VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=4.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  release timer, about 3 uA at tt  units 1
XCD   dly   VSS         sky130_fd_pr__cap_mim_m3_1  w=14.9 l=14.9
XRD   dly   PDI   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  empties the delay  units 1

* RELB driver
XIN3  r1    dly   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.50   l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ switch  threshold inverter  units 1
XIP3  r1    dly   VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  threshold inverter  units 1
XIN4  r2    r1    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  edge sharpener  units 1
XIP4  r2    r1    VDD   VDD  sky130_fd_pr__pfet_01v8     w=4.00   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch  edge sharpener  units 1
XIN5  RELB  r2    VSS   VSS  sky130_fd_pr__nfet_01v8     w=6.00   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ switch  drives the C1 switch, a sharp falling edge  units 2
XIP5  RELB  r2    VDD   VDD  sky130_fd_pr__pfet_01v8     w=4.00   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch  drives the C1 switch  units 1

* C1 switch
XSW   OUT   RELB  INN   VSS  sky130_fd_pr__nfet_01v8_lvt w=64.00  l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ switch  C1 short, near 0.15 kOhm at ss, -40 C  units 8

.ends lepif_pdctl
