* Colfold common-mode feedback

.subckt colfold_cmfb outp outn vcm cmc ibias vdda vssa

* Bias diode
XMbias ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tail source
XMtail tail ibias vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sense divider
XRs1 outp sense vssa sky130_fd_pr__res_xhigh_po w=0.69 l=315
XRs2 outn sense vssa sky130_fd_pr__res_xhigh_po w=0.69 l=315
XCs1 outp sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs2 outn sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Error pair
XM1 cmc sense tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 ref vcm tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Diode loads
XMd1 cmc cmc vssa vssa sky130_fd_pr__nfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 ref ref vssa vssa sky130_fd_pr__nfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Estimated wire loads
Cw_tail tail vssa 2f
Cw_sense sense vssa 5f
Cw_ref ref vssa 2f
Cw_cmc cmc vssa 10f
Cw_ibias ibias vssa 5f
Cw_vcm vcm vssa 5f

.ends colfold_cmfb
