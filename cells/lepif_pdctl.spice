* ============================================================================
* lepif_pdctl.spice  power-down buffer, bias-ready release, C1 switch
* ============================================================================
* RELB stays high, and C1 stays shorted, until a long PMOS held on by PDI
* has charged the delay capacitor to the inverter threshold, about 160 ns at
* tt and 90 to 300 ns over the corners. Its current depends on VDD alone, so no
* glitch of the bias lines at release can shorten the delay. The bias-ready
* detector holds the capacitor empty until the PBIAS leg has caught up with
* the IBIAS diode, whatever the bias level, so the whole delay follows the
* bias's arrival.

.subckt lepif_pdctl VDD VSS PD PDI PDB INN OUT PBIAS IBIAS

* PD buffer
XIN1  PDB   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  PD input inverter  units 1
XIP1  PDB   PD    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2.00   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch  PD input inverter  units 1
XIN2  PDI   PDB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2.00   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch  drives the clamps  units 1
XIP2  PDI   PDB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=4.00   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch  drives the clamps  units 1

* release delay
XMD   dly   PDI   VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=4.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  release timer, about 3 uA at tt  units 1
XCD   dly   VSS         sky130_fd_pr__cap_mim_m3_1  w=14.9 l=14.9
XRD   dly   PDI   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  empties the delay  units 1

* bias-ready detector
* One PBIAS finger sources into rdy against three NBIAS units and a floor set
* by VDD, so rdy rises once the PBIAS leg carries 75 % of the current that
* NBIAS asks of it. The trip is a ratio, not a bias level, so an IBIAS that
* ramps up slowly is released at a fraction of its final value. The floor, a
* quarter of the release timer's current, keeps the charge that a floating
* IBIAS pin holds in power-down from tripping the ratio alone. Once ready, XDA
* opens the sink and rdy stays high until PD. The floor's diode keeps its
* current, so that no node of the detector floats.
XDP   rdy   PBIAS VDD   VDD  sky130_fd_pr__pfet_01v8     w=3.09   l=0.28 ad=0.90 as=0.90 pd=6.76 ps=6.76  $ gm/Id 8  Id 20u  Id/W 6.482u  units 1
XDA   rdy   hold  nd    VSS  sky130_fd_pr__nfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  cuts the sink once ready  units 1
XDN   nd    IBIAS sd    VSS  sky130_fd_pr__nfet_01v8     w=15.72  l=1.00 ad=4.56 as=4.56 pd=32.02 ps=32.02  $ gm/Id 17  Id 15u  Id/W 953.8n  units 3
XFM   nd    fb    sd    VSS  sky130_fd_pr__nfet_01v8     w=0.80   l=1.00 ad=0.23 as=0.23 pd=2.18 ps=2.18  $ gm/Id 17  Id 0.76u  Id/W 953.8n  units 1
XFN   fb    fb    sd    VSS  sky130_fd_pr__nfet_01v8     w=0.80   l=1.00 ad=0.23 as=0.23 pd=2.18 ps=2.18  $ gm/Id 17  Id 0.76u  Id/W 953.8n  units 1
XFP   fb    PDI   VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=16.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  floor source, the release timer four times longer  units 1
XDS   sd    PDB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=4.00   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch  footswitch, 4 mV at 15 uA  units 4
XDR   rdy   PDI   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  empties rdy  units 1
XIN6  hold  rdy   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  ready inverter  units 1
XIP6  hold  rdy   VDD   VDD  sky130_fd_pr__pfet_01v8     w=2.00   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch  ready inverter  units 2
XRH   dly   hold  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  holds the delay empty  units 1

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
