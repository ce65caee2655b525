* Colfold comparator
.subckt colfold_comparator inp inn vthp vthn out az_hold az_hold_b az az_b ibias vdda vssa

* Bias diode, takes the 2 uA drawn from ibias
* PMOS source unit: gm/ID 13, L 1 um, 0.5 uA/sq. The low density keeps the tail
* 0.1 V inside saturation at ss_cold, and every PMOS source is this unit.
XMB ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tail, four units for 8 uA
* The first stage's pole sets much of the delay, so the tail takes the larger share.
XMT1 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair, gm/ID 14, L 0.5 um, wells on vdda
* With the offset stored, the pair is sized for Cgg, not matching, so k stays at
* 0.84 to 0.88. Its 5.5 mV sigma still enters the trip level divided by the
* first-stage gain. The wells on vdda raise |Vt| by body effect at ff_hot, where
* the pair's Vds equals its Vgs at the stored level, and cost about 50 mV of tail
* headroom at ss_cold.
XM1 x gate_a tail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM2 d gate_b tail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Mirror load, gm/ID 13, L 1 um
* Standard Vt and a long channel for matching and output resistance. Its level
* no longer sets the gates' stored level, so its Vgs costs no headroom.
XM3 d d vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM4 x d vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Second stage, gm/ID 19, L 0.25 um, 4 uA
* Small for a light first-stage output. While az is high it is diode-connected and
* its gate is vcmp, the level stored on gate_b, so its offset and the error of its
* load current are stored there instead of entering the trip level.
XM5 m5d m5g vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Cascode with its gate on the tail, gm/ID 17
* Keeps the Miller capacitance of the second stage off the first-stage output.
XMC y tail m5d vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Second-stage load, two units for 4 uA
XML1 y ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 y ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output inverter
* It isolates the light second-stage output from the kit inverter and its wire.
* The lvt PMOS against a weak NMOS puts its threshold at 1.1 V at tt, close to the
* level where the second stage leaves its rail. It draws current only in a
* transition and, through the NMOS near its threshold, while az is high.
XM6 out y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 out y vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Offset storage capacitors, 2 Cu a side, top plates on the gates
XCt_a1 gate_a plate_a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCt_a2 gate_a plate_a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCt_b1 gate_b plate_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCt_b2 gate_b plate_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Plate switches: thresholds while az is high, inputs after
* The output inverter adds an inversion, so out follows x, and the plate of gate_a,
* the gate that drives x down, takes vthn and inn.
XSpa_th plate_a az vthn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSpb_th plate_b az vthp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSpa_in plate_a az_b inn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSpb_in plate_b az_b inp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Second-stage switches: diode while az is high, driven by x after
* The lvt switch passes x up to its level near the trip at ss_cold, where the
* standard one starves m5g and adds 3.5 ns. Neither node stores charge.
XSdiode m5g az y vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSx m5g az_b x vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate switches on az_hold with half-size dummies
* gate_a is joined to x for unity feedback, gate_b to vcmp, each through a middle
* node. The switches are twice the minimum width, so that their dummies are
* minimum devices.
XSga gate_a az_hold mid_a vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSgb gate_b az_hold mid_b vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSga_dummy gate_a az_hold_b gate_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSgb_dummy gate_b az_hold_b gate_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Middle-node switches: x and m5g while az is high, vthn after
* After az, x and m5g sit near 0 V. A gate switch open onto them sits at zero Vgs
* and leaks about 8 pA at ff_hot, which moved the trip level 70 mV in 3.2 ms. Held
* at vthn, each middle node puts the gate switch's source 0.35 V above its gate and
* cuts that leakage by three decades. The gates then keep only their junction
* leakage, alike on both, which moves them together. These switches open one clock
* after the gates, so their charge and the step to vthn reach no stored node.
* Minimum devices, because no stored charge passes them.
XSma mid_a az x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSmb mid_b az m5g vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSha mid_a az_b vthn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XShb mid_b az_b vthn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wire loads
Cw_ibias ibias vssa 2f
Cw_tail tail vssa 20f
Cw_x x vssa 2f
Cw_d d vssa 2f
Cw_m5g m5g vssa 1f
Cw_m5d m5d vssa 1f
Cw_y y vssa 1f
Cw_out out vssa 5f
Cw_gate_a gate_a vssa 2f
Cw_gate_b gate_b vssa 2f
Cw_plate_a plate_a vssa 2f
Cw_plate_b plate_b vssa 2f
Cw_mid_a mid_a vssa 1f
Cw_mid_b mid_b vssa 1f

.ends colfold_comparator
