* ============================================================================
* lepif_network.spice  input resistor, feedback resistor and capacitor
* ============================================================================
* R1 is ten units of R2's size in series, so the gain rests on a unit ratio.
* The units are 2.85 um wide, a width that the kit draws, and large enough
* to hold the gain's spread over mismatch near 0.6 %. C1 is ten equal MIM
* units with their bottom plates on OUT.

.subckt lepif_network VIN SUM OUT VSS

* R2, 1 kOhm
XR2   VIN   SUM   VSS   sky130_fd_pr__res_high_po  w=2.85 l=7.52

* R1, 10 kOhm
XR1A  SUM   r1a   VSS   sky130_fd_pr__res_high_po  w=2.85 l=7.52
XR1B  r1a   r1b   VSS   sky130_fd_pr__res_high_po  w=2.85 l=7.52
XR1C  r1b   r1c   VSS   sky130_fd_pr__res_high_po  w=2.85 l=7.52
XR1D  r1c   r1d   VSS   sky130_fd_pr__res_high_po  w=2.85 l=7.52
XR1E  r1d   r1e   VSS   sky130_fd_pr__res_high_po  w=2.85 l=7.52
XR1F  r1e   r1f   VSS   sky130_fd_pr__res_high_po  w=2.85 l=7.52
XR1G  r1f   r1g   VSS   sky130_fd_pr__res_high_po  w=2.85 l=7.52
XR1H  r1g   r1h   VSS   sky130_fd_pr__res_high_po  w=2.85 l=7.52
XR1I  r1h   r1i   VSS   sky130_fd_pr__res_high_po  w=2.85 l=7.52
XR1J  r1i   OUT   VSS   sky130_fd_pr__res_high_po  w=2.85 l=7.52

* C1, 15.9 pF
XC1A  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=28.05 l=28.05
XC1B  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=28.05 l=28.05
XC1C  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=28.05 l=28.05
XC1D  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=28.05 l=28.05
XC1E  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=28.05 l=28.05
XC1F  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=28.05 l=28.05
XC1G  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=28.05 l=28.05
XC1H  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=28.05 l=28.05
XC1I  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=28.05 l=28.05
XC1J  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=28.05 l=28.05

* bottom plates of C1, estimated
* The MIM model has no bottom-plate term. Each 28 um unit puts about 14.5 fF
* of metal3 on VSS (12.4 aF/um2 and 41 aF/um of edge).
CBP   OUT   VSS  145f

* wire load estimates, until drawn
CW1   SUM   VSS  20f
CW2   OUT   VSS  20f

.ends lepif_network
