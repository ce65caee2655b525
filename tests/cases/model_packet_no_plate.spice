* Extracted packet with no capacitor on topb
.subckt colfold_modulator topa topb bota vssa
X1 topa bota sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C1 topb vssa 10f
.ends colfold_modulator
