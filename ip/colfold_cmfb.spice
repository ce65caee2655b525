* Colfold common-mode feedback

.subckt colfold_cmfb outp outn vcm cmc ibias vdda vssa

* Bias diode, two 1 uA units
XMbias ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Split tail, 2 uA a side
XMtail1 tailp ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtail2 tailn ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Degeneration
* Sets the common-mode loop crossover near the differential one without the Vgs
* that a long, strongly inverted pair would need at ss_cold.
XRdeg tailp tailn vssa sky130_fd_pr__res_xhigh_po w=0.69 l=20

* Sense divider, 1 MOhm a side
* Each resistor has a 130 fF unit across it, so the sense node follows the output
* common mode above the divider's 1 MHz corner. The drawn divider puts about
* 50 fF of wire and resistor body on the sense node, and with 50 fF units that
* divided the fast part and cost 8 degrees of common-mode margin at ff_hot.
XRs1 outp sense vssa sky130_fd_pr__res_xhigh_po w=0.69 l=315
XRs2 outn sense vssa sky130_fd_pr__res_xhigh_po w=0.69 l=315
XCs1 outp sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCs2 outn sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Error pair, gm/ID 10, L 1 um
XM1 cmc sense tailp tailp sky130_fd_pr__pfet_01v8_lvt l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 ref vcm tailn tailn sky130_fd_pr__pfet_01v8_lvt l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode gate, a copy of the OTA's, so the diode units sit at the folding-node level
XMcb_src cascb ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRcb cascb cascd vssa sky130_fd_pr__res_xhigh_po w=0.69 l=150
XMcb cascd cascd vssa vssa sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascoded diode loads
* The lower device is the OTA's steered sink unit, four 1 um fingers 4 um long
* at 2 uA, and the upper one copies the OTA's cascode, so the 1:1 mirror holds
* its ratio at every corner.
XMd1 lowp cmc vssa vssa sky130_fd_pr__nfet_01v8 l=4 w=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdc1 cmc cascb lowp vssa sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd2 lown ref vssa vssa sky130_fd_pr__nfet_01v8 l=4 w=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdc2 ref cascb lown vssa sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends colfold_cmfb
