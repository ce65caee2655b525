* Small extracted packet for the charge noise test: 11.5 fF of parasitics on topa, 13 fF on topb
.subckt colfold_modulator topa topb bota botb sump sumn rst vcm vssa
X1 topa bota sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 topb botb
+ sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 sump sumn sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 topa rst vcm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
C1 topa vssa 10f
C2 topb vssa 1.2e-14
C3 topa topb 1f
C4 sump topa 5e-16
C5 sump sumn 3f
.ends colfold_modulator

* A cell of another name that also has a topa
.subckt colfold_other topa vssa
C9 topa vssa 100f
.ends colfold_other
