* Colfold two-stage OTA

.subckt colfold_ota inp inn outp outn cmc az_hold az_hold_b ibias vdda vssa

* Bias diode
XMbias ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tail sources
XMtail tail ibias vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMauxtail auxtail ibias vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Main pair
XM1 o1p inp tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 o1n inn tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Auxiliary pair
XMa1 o1p azp auxtail auxtail sky130_fd_pr__pfet_01v8_lvt l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMa2 o1n azn auxtail auxtail sky130_fd_pr__pfet_01v8_lvt l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58

* First-stage loads
XMl1 o1p cmc vssa vssa sky130_fd_pr__nfet_01v8 l=2 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMl2 o1n cmc vssa vssa sky130_fd_pr__nfet_01v8 l=2 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Autozero switches
XSw1 o1p az_hold azp vssa sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSw2 o1n az_hold azn vssa sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSd1 azp az_hold_b azp vssa sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd2 azn az_hold_b azn vssa sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold capacitors
XCh1 azp vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh2 azn vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Second stage
XMn2p outp o1p vssa vssa sky130_fd_pr__nfet_01v8 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMn2n outn o1n vssa vssa sky130_fd_pr__nfet_01v8 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp2p outp ibias vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMp2n outn ibias vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Miller compensation
XRz1 o1p zp vssa sky130_fd_pr__res_xhigh_po w=0.69 l=3
XRz2 o1n zn vssa sky130_fd_pr__res_xhigh_po w=0.69 l=3
XCc1 zp outp sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XCc2 zn outn sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* Estimated wire loads
Cw_tail tail vssa 2f
Cw_auxtail auxtail vssa 2f
Cw_o1p o1p vssa 5f
Cw_o1n o1n vssa 5f
Cw_azp azp vssa 2f
Cw_azn azn vssa 2f
Cw_zp zp vssa 2f
Cw_zn zn vssa 2f
Cw_ibias ibias vssa 5f
Cw_cmc cmc vssa 5f
Cw_outp outp vssa 5f
Cw_outn outn vssa 5f
Cw_inp inp vssa 5f
Cw_inn inn vssa 5f

.ends colfold_ota
