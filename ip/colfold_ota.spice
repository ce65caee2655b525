* Colfold two-stage OTA

.subckt colfold_ota inp inn outp outn cmc az_hold ibias vdda vssa

* Bias diode, two 1 uA units
* PMOS mirror unit: gm/ID 12, L 4 um, 1 uA. Long for a high output resistance at the
* first-stage output and for Vds-independent ratios.
XMbias ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Main tail, 6 uA
XMtail tail ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 m=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Main pair, gm/ID 16, L 0.5 um
* The pair drives low-impedance folding nodes, so its poor lvt intrinsic gain does
* not limit the first stage, and the short channel keeps the summing node light.
XM1 foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 foldn inn tail tail sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Auxiliary tail, 6 uA
XMauxtail auxtail ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 m=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Auxiliary pair, in weak inversion like the main pair, so gm_aux stays near gm_main
* Weak inversion keeps its source below vdda at ss_cold while its gates sit at the
* first-stage output level. Twice the main pair's length halves its flicker noise,
* which was a fifth of the channel's, and its gates see only the hold capacitors.
XMa1 foldp azp auxtail auxtail sky130_fd_pr__pfet_01v8_lvt l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMa2 foldn azn auxtail auxtail sky130_fd_pr__pfet_01v8_lvt l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Fixed folding sinks, 6 uA a side
* Three 2 uA units of 6 um by 10 um a side, each drawn as two 3 um fingers,
* biased by their own diode. They set the channel's flicker noise, and the
* length cuts it without adding to the folding node, which sees only the
* width. The diode sits under a copy of the cascode, so its drain is at the
* folding-node level and the 1:3 mirror holds its ratio.
XMbn_src biasn ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMbnc biasn cascb lowbn vssa sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbn lowbn biasn vssa vssa sky130_fd_pr__nfet_01v8 l=10 w=3 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMs1 foldp biasn vssa vssa sky130_fd_pr__nfet_01v8 l=10 w=3 m=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMs2 foldn biasn vssa vssa sky130_fd_pr__nfet_01v8 l=10 w=3 m=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Steered sinks, 2 uA a side, on cmc
* One unit of 4 um by 4 um a side, drawn as four 1 um fingers like the CMFB
* diode, so both sit in the same model bin. It carries a quarter of
* the current, so cmc stays light enough for the common-mode loop, and its area
* keeps its flicker noise small.
XMt1 foldp cmc vssa vssa sky130_fd_pr__nfet_01v8 l=4 w=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2 foldn cmc vssa vssa sky130_fd_pr__nfet_01v8 l=4 w=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode gate
* 1 uA through 300 kOhm keeps the fixed sinks out of triode at ff_hot, where at
* 180 kOhm their drain capacitance cost the range-2 loop 4 degrees.
* The CMFB builds the same bias, so its diode units sit at the same drain voltage.
XMcb_src cascb ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRcb cascb cascd vssa sky130_fd_pr__res_xhigh_po w=0.69 l=150
XMcb cascd cascd vssa vssa sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascodes, 2 uA, gm/ID 20, L 1 um
XMc1 o1p cascb foldp vssa sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 o1n cascb foldn vssa sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* First-stage PMOS sources, 2 uA
* L 4 um sets the first-stage gain (gm/gds near 1000), 57 dB at tt.
XMo1 o1p ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMo2 o1n ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Autozero switches, without dummies
* 2 um wide, so the switch pole stays above 100 MHz with 1.0 V of gate drive
* at ss_cold. A small switch carries as much random channel charge, because the
* kit's threshold mismatch grows faster than 1/sqrt(WL) at minimum size. A dummy
* would cancel only the common-mode part and add its own random charge, which
* set the up/down step match through the residue Vres.
XSw1 o1p az_hold azp vssa sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSw2 o1n az_hold azn vssa sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold capacitors, 800 fF
* Four times the first size, so the switches' random charge moves the stored
* level by a quarter. kT/C is 72 uV a side.
XCh1 azp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCh2 azn vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Second stage, 13 uA a side
* NMOS gm/ID 19, L 1 um: its Vgs sets the first-stage output near 0.6 V.
XMn2p outp o1p vssa vssa sky130_fd_pr__nfet_01v8 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMn2n outn o1n vssa vssa sky130_fd_pr__nfet_01v8 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp2p outp ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 m=13 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp2n outn ibias vdda vdda sky130_fd_pr__pfet_01v8 l=4 w=6 m=13 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Miller compensation
* Cc 240 fF gives 31 MHz with gm 48 uS. Rz about 9 kOhm, above 1/gm2 (4 kOhm),
* moves the zero into the left half-plane well past the loop crossover.
XRz1 o1p zp vssa sky130_fd_pr__res_xhigh_po w=0.69 l=3
XRz2 o1n zn vssa sky130_fd_pr__res_xhigh_po w=0.69 l=3
XCc1 zp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCc2 zn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends colfold_ota
