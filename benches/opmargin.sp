LEPIF opmargin: saturation margin of every sized device
* ============================================================================
* opmargin.sp  operating point at VIN = VREF, every biased MOS listed
* ============================================================================
* The list holds every device sized from the gm/Id tables except the delay
* source XMD, which sits in triode once RELB has fired. Switches and logic are
* left out.

.include fixture.inc

VS     vsrc   0      dc 0.8
VP     pdsrc  0      dc 0

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.control
op
echo > opmargin.txt
print @m.xdut.xopamp.xbias.xmb0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopamp.xbias.xmb0.msky130_fd_pr__nfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xbias.xmb1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopamp.xbias.xmb1.msky130_fd_pr__nfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xbias.xmb2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopamp.xbias.xmb2.msky130_fd_pr__nfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xbias.xmp3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xbias.xmp3.msky130_fd_pr__pfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xbias.xmn3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopamp.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopamp.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopamp.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopamp.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xota.xm3.msky130_fd_pr__pfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm3c.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xota.xm3c.msky130_fd_pr__pfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm4c.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xota.xm4c.msky130_fd_pr__pfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm5c.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xota.xm5c.msky130_fd_pr__pfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm6c.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xota.xm6c.msky130_fd_pr__pfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm7c.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopamp.xota.xm7c.msky130_fd_pr__nfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopamp.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm8c.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopamp.xota.xm8c.msky130_fd_pr__nfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xota.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopamp.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xstage2.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopamp.xstage2.xm9.msky130_fd_pr__nfet_01v8[vdsat] >> opmargin.txt
print @m.xdut.xopamp.xstage2.xm10.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xstage2.xm10.msky130_fd_pr__pfet_01v8[vdsat] >> opmargin.txt
.endc
