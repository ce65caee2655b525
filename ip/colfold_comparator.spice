* Colfold comparator
.subckt colfold_comparator inp inn out ibias vdda vssa

* Bias diode, takes the 2 uA drawn from ibias
* gm/ID 10.5, L 0.5 um: 1 uA/sq leaves 0.3 V for the tail at ss, -40 C, 1.62 V
XMB ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail, four units of the bias diode for 8 uA
XMT1 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair with its wells on the tail, so no body effect at ss, -40 C and
* the gate capacitance is bootstrapped while inp rests below inn
* gm/ID 14, L 1 um: 0.2 uA/sq; L is short because the pair's drain and
* gate area set the first stage's delay, at the cost of offset
XM1 x inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2 d inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* Mirror load
* gm/ID 17, L 0.5 um: 1 uA/sq, the same density as the second stage
XM3 d d vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM4 x d vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Gain limit of the first stage
* 400 kOhm sets a gain near 10 and keeps x off the rails, so x sits close to
* its trip level when the input crosses and the first stage lags about 6 ns
XR1 x d vssa sky130_fd_pr__res_xhigh_po w=0.35 l=70

* Second stage, 1.5 copies of the mirror diode's fingers for 6 uA
* gm/ID 17, L 0.5 um: matching the mirror's density holds x at d at the trip
XM5 m5d x vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74

* Cascode with its gate on the tail
* The tail sits one lvt Vgs above the inputs, so m5d stays near 0.7 V;
* the cascode removes the Miller capacitance of XM5 from x
* gm/ID 18, L 0.5 um
XMC out tail m5d vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* Current-source load, three units of the bias diode for 6 uA
XML1 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML3 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads
Cw_ibias ibias vssa 2f
* estimated wire load with the pair's n-well
Cw_tail tail vssa 20f
Cw_x x vssa 2f
Cw_d d vssa 2f
Cw_m5d m5d vssa 1f
Cw_out out vssa 5f

.ends colfold_comparator
