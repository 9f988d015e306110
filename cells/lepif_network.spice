* ============================================================================
* lepif_network.spice  input resistor, feedback resistor and C1 bank
* ============================================================================
* Written by cells/lepif_network.py; edit that script, not this file.
*
* R1 is ten units of R2's size in series, so the gain rests on a unit ratio.
* The units are 2.85 um wide, a width that the kit draws, and large enough
* to hold the gain's spread over mismatch near 0.6 %.
*
* C1 is Cfix, 44 units of Cu, and a six-bit bank in which bit i holds 2^i
* units on its own top-plate node x_i. Cu is 0.199 pF (9.82 um) in the
* model, and the extraction of the drawn array adds 9.8 fF between the
* plates of every unit, so code 32 gives 76 units and 15.9 pF on the drawn
* network (15.1 pF here). Every unit is equal, so the code's step scales
* with the corner as C1 does. Bottom plates are on OUT; the extraction gives
* the bottom-plate and wiring loads.

.include lepif_trim.spice

.subckt lepif_network VIN SUM OUT VSS VDD PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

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

* Cfix, 44 units
XCF1  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF2  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF3  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF4  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF5  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF6  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF7  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF8  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF9  SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF10 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF11 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF12 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF13 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF14 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF15 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF16 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF17 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF18 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF19 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF20 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF21 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF22 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF23 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF24 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF25 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF26 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF27 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF28 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF29 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF30 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF31 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF32 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF33 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF34 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF35 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF36 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF37 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF38 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF39 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF40 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF41 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF42 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF43 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCF44 SUM   OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82

* bit 0, 1 unit
XCB1  x0    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82

* bit 1, 2 units
XCB2  x1    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB3  x1    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82

* bit 2, 4 units
XCB4  x2    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB5  x2    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB6  x2    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB7  x2    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82

* bit 3, 8 units
XCB8  x3    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB9  x3    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB10 x3    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB11 x3    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB12 x3    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB13 x3    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB14 x3    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB15 x3    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82

* bit 4, 16 units
XCB16 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB17 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB18 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB19 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB20 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB21 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB22 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB23 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB24 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB25 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB26 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB27 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB28 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB29 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB30 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB31 x4    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82

* bit 5, 32 units
XCB32 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB33 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB34 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB35 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB36 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB37 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB38 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB39 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB40 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB41 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB42 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB43 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB44 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB45 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB46 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB47 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB48 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB49 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB50 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB51 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB52 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB53 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB54 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB55 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB56 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB57 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB58 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB59 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB60 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB61 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB62 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82
XCB63 x5    OUT   sky130_fd_pr__cap_mim_m3_1  w=9.82 l=9.82

* bank switches and drivers
XTRIM VDD VSS PD SUM OUT x0 x1 x2 x3 x4 x5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5  lepif_trim

.ends lepif_network
