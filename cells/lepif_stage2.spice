* ============================================================================
* lepif_stage2.spice  common-source output stage, Miller compensation
* ============================================================================

.subckt lepif_stage2 VDD VSS OUT1 OUT PBIAS

* common source and load
XM9   OUT   OUT1  VSS   VSS  sky130_fd_pr__nfet_01v8     w=57.47  l=0.18 ad=16.67 as=16.67 pd=115.52 ps=115.52  $ gm/Id 10  Id 1.5m  Id/W 26.1u  units 16
XM10  OUT   PBIAS VDD   VDD  sky130_fd_pr__pfet_01v8     w=231.75 l=0.28 ad=67.21 as=67.21 pd=464.08 ps=464.08  $ gm/Id 8  Id 1.5m  Id/W 6.482u  units 75

* Miller capacitor and nulling resistor
* Rz is about 940 Ohm of res_high_po at tt. Its zero buys back the phase
* that the noise-sized mirrors of the OTA take, and holds 55 degrees with
* 3 pF on VOUT at ss, 1.62 V, -40 C, low passives, with the whole C1 bank
* on. Cc is 0.9 pF of MIM with its bottom plate on OUT.
XRZ   OUT1  z     VSS   sky130_fd_pr__res_high_po   w=2.85 l=7.00
XCC   z     OUT         sky130_fd_pr__cap_mim_m3_1  w=21.1 l=21.1

.ends lepif_stage2
