* Colfold comparator
.subckt colfold_comparator inp inn vthp vthn out az_hold az_hold_b az az_b ibias vdda vssa

* Bias diode, takes the 2 uA drawn from ibias
* gm/ID 10.5, L 0.5 um: 1 uA/sq leaves 0.3 V for the tail at ss, -40 C, 1.62 V
XMB ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail, four units of the bias diode for 8 uA
XMT1 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair with its wells on the tail
XM1 x gate_a tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2 d gate_b tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* Mirror load
XM3 d d vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM4 x d vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Gain limit of the first stage
XR1 x d vssa sky130_fd_pr__res_xhigh_po w=0.35 l=70

* Second stage, 1.5 copies of the mirror diode's fingers for 6 uA
XM5 m5d x vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74

* Cascode with its gate on the tail
XMC out tail m5d vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* Current-source load, three units of the bias diode for 6 uA
XML1 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML3 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Offset storage capacitors, 2 Cu a side, top plates on the gates
XCt_a1 gate_a plate_a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCt_a2 gate_a plate_a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCt_b1 gate_b plate_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCt_b2 gate_b plate_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Plate switches: thresholds while az is high, outputs after
XSpa_th plate_a az vthp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSpb_th plate_b az vthn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSpa_in plate_a az_b inp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSpb_in plate_b az_b inn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate switches: unity feedback on gate_a, the diode level on gate_b
XSga gate_a az_hold x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSgb gate_b az_hold d vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSga_dummy gate_a az_hold_b gate_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSgb_dummy gate_b az_hold_b gate_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wire loads
Cw_ibias ibias vssa 2f
Cw_tail tail vssa 20f
Cw_x x vssa 2f
Cw_d d vssa 2f
Cw_m5d m5d vssa 1f
Cw_out out vssa 5f
Cw_gate_a gate_a vssa 2f
Cw_gate_b gate_b vssa 2f
Cw_plate_a plate_a vssa 2f
Cw_plate_b plate_b vssa 2f

.ends colfold_comparator
