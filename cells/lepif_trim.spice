* ============================================================================
* lepif_trim.spice  C1 bank switches, off-unit ties and their drivers
* ============================================================================
* Each bit's input gate is a NOR with PD on VDD, so that in power-down no
* TRIM level, mid-rail included, finds a path from VDD to VSS. PD high turns
* every bank unit on: C1's own switch then empties all of them, and at release
* only the bits that go off move, pulled down by their drivers.
*
* The drivers and the tie gates' n-wells sit on VQ, a rail filtered from VDD
* near 20 kHz, because a switch gate held at VDD couples supply ripple into
* SUM. The drivers are static and draw no DC, so VQ sits at VDD. Every PMOS
* that is off in power-down has L of at least 1 um, since a 0.15 um PMOS
* leaks about 15 nA at ff_hot.

.subckt lepif_trim VDD VSS PD SUM OUT X0 X1 X2 X3 X4 X5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* quiet rail
* Four long PMOS held on make about 2.2 MOhm at tt (1.4 MOhm at ff, -40 C)
* with 3 pF of MIM, a pole near 20 kHz, so that 1 MHz on VDD reaches the
* switch gates 30 dB down or more. The rail alone would settle 60 to 70 us
* after VDD at ss, so XQB ties it to VDD while PD is high, and it leaves
* power-down already settled.
XRQ1  vq1   VSS   VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=16.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  held on as a resistor, 0.55 MOhm at tt  units 1
XRQ2  vq2   VSS   vq1   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=16.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  held on as a resistor, 0.55 MOhm at tt  units 1
XRQ3  vq3   VSS   vq2   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=16.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  held on as a resistor, 0.55 MOhm at tt  units 1
XRQ4  VQ    VSS   vq3   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=16.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  held on as a resistor, 0.55 MOhm at tt  units 1
XCQ   VQ    VSS         sky130_fd_pr__cap_mim_m3_1  w=38.6 l=38.6
XQN   pdq   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bypass gate inverter  units 1
XQP   pdq   PD    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bypass gate inverter  units 1
XQB   VQ    pdq   VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.00   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch  ties VQ to VDD in power-down  units 1

* bank switches
* Bit i switches 2^i units of Cu onto SUM. SUM sits at VREF, so the gate has
* 0.82 V of drive at 1.62 V: 10.96 kOhm um at ss, -40 C. Each bit's width
* follows its capacitance, so every bit has the same zero, near 0.59 GHz with
* low passives and 0.45 GHz with high, more than three times the loop's
* crossover of 142 MHz at ss, 1.62 V, -40 C.
XS0   X0    g0    SUM   VSS  sky130_fd_pr__nfet_01v8_lvt w=7.00   l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ switch  bit 0, 1.57 kOhm at ss, -40 C  units 1
XS1   X1    g1    SUM   VSS  sky130_fd_pr__nfet_01v8_lvt w=14.00  l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ switch  bit 1, 783 Ohm at ss, -40 C  units 2
XS2   X2    g2    SUM   VSS  sky130_fd_pr__nfet_01v8_lvt w=28.00  l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ switch  bit 2, 391 Ohm at ss, -40 C  units 4
XS3   X3    g3    SUM   VSS  sky130_fd_pr__nfet_01v8_lvt w=56.00  l=0.15 ad=16.24 as=16.24 pd=112.58 ps=112.58  $ switch  bit 3, 196 Ohm at ss, -40 C  units 8
XS4   X4    g4    SUM   VSS  sky130_fd_pr__nfet_01v8_lvt w=112.00 l=0.15 ad=32.48 as=32.48 pd=224.58 ps=224.58  $ switch  bit 4, 98 Ohm at ss, -40 C  units 16
XS5   X5    g5    SUM   VSS  sky130_fd_pr__nfet_01v8_lvt w=224.00 l=0.15 ad=64.96 as=64.96 pd=448.58 ps=448.58  $ switch  bit 5, 49 Ohm at ss, -40 C  units 32

* off-unit ties
* An off unit's top plate follows OUT, so it holds no charge and never floats.
XT0N  X0    gb0   OUT   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  ties bit 0 to OUT  units 1
XT0P  X0    g0    OUT   VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  ties bit 0 to OUT  units 1
XT1N  X1    gb1   OUT   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  ties bit 1 to OUT  units 1
XT1P  X1    g1    OUT   VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  ties bit 1 to OUT  units 1
XT2N  X2    gb2   OUT   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  ties bit 2 to OUT  units 1
XT2P  X2    g2    OUT   VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  ties bit 2 to OUT  units 1
XT3N  X3    gb3   OUT   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  ties bit 3 to OUT  units 1
XT3P  X3    g3    OUT   VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  ties bit 3 to OUT  units 1
XT4N  X4    gb4   OUT   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  ties bit 4 to OUT  units 1
XT4P  X4    g4    OUT   VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  ties bit 4 to OUT  units 1
XT5N  X5    gb5   OUT   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  ties bit 5 to OUT  units 1
XT5P  X5    g5    OUT   VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  ties bit 5 to OUT  units 1

* input gates, NOR with PD on VDD
XI0N  nb0   TRIM0 VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 0 input gate  units 1
XI0D  nb0   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 0 input gate  units 1
XI0Q  ni0   PD    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 0 input gate  units 1
XI0P  nb0   TRIM0 ni0   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 0 input gate  units 1
XI1N  nb1   TRIM1 VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 1 input gate  units 1
XI1D  nb1   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 1 input gate  units 1
XI1Q  ni1   PD    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 1 input gate  units 1
XI1P  nb1   TRIM1 ni1   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 1 input gate  units 1
XI2N  nb2   TRIM2 VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 2 input gate  units 1
XI2D  nb2   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 2 input gate  units 1
XI2Q  ni2   PD    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 2 input gate  units 1
XI2P  nb2   TRIM2 ni2   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 2 input gate  units 1
XI3N  nb3   TRIM3 VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 3 input gate  units 1
XI3D  nb3   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 3 input gate  units 1
XI3Q  ni3   PD    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 3 input gate  units 1
XI3P  nb3   TRIM3 ni3   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 3 input gate  units 1
XI4N  nb4   TRIM4 VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 4 input gate  units 1
XI4D  nb4   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 4 input gate  units 1
XI4Q  ni4   PD    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 4 input gate  units 1
XI4P  nb4   TRIM4 ni4   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 4 input gate  units 1
XI5N  nb5   TRIM5 VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 5 input gate  units 1
XI5D  nb5   PD    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 5 input gate  units 1
XI5Q  ni5   PD    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 5 input gate  units 1
XI5P  nb5   TRIM5 ni5   VDD  sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 5 input gate  units 1

* drivers on VQ
* g_i drives the switch and the tie's PMOS, gb_i the tie's NMOS. Bits 4 and
* 5 pull their larger gates down faster, inside the shortest release delay.
XD0N  g0    nb0   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 0 gate driver  units 1
XD0P  g0    nb0   VQ    VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 0 gate driver  units 1
XE0N  gb0   g0    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 0 tie driver  units 1
XE0P  gb0   g0    VQ    VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 0 tie driver  units 1
XD1N  g1    nb1   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 1 gate driver  units 1
XD1P  g1    nb1   VQ    VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 1 gate driver  units 1
XE1N  gb1   g1    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 1 tie driver  units 1
XE1P  gb1   g1    VQ    VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 1 tie driver  units 1
XD2N  g2    nb2   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 2 gate driver  units 1
XD2P  g2    nb2   VQ    VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 2 gate driver  units 1
XE2N  gb2   g2    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 2 tie driver  units 1
XE2P  gb2   g2    VQ    VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 2 tie driver  units 1
XD3N  g3    nb3   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 3 gate driver  units 1
XD3P  g3    nb3   VQ    VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 3 gate driver  units 1
XE3N  gb3   g3    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 3 tie driver  units 1
XE3P  gb3   g3    VQ    VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 3 tie driver  units 1
XD4N  g4    nb4   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84   l=1.00 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ switch  bit 4 gate driver  units 1
XD4P  g4    nb4   VQ    VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 4 gate driver  units 1
XE4N  gb4   g4    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 4 tie driver  units 1
XE4P  gb4   g4    VQ    VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 4 tie driver  units 1
XD5N  g5    nb5   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.68   l=1.00 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ switch  bit 5 gate driver  units 1
XD5P  g5    nb5   VQ    VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 5 gate driver  units 1
XE5N  gb5   g5    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 5 tie driver  units 1
XE5P  gb5   g5    VQ    VQ   sky130_fd_pr__pfet_01v8     w=0.42   l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch  bit 5 tie driver  units 1

.ends lepif_trim
