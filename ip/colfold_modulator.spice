* Colfold virtual-ground modulator

.subckt colfold_modulator vinp vinn sump sumn outp outn vcm vpkh vpkl rng rng_b az az_b
+ conp conp_b conn conn_b stp stp_b rst rst_b vdda vssa

* Fixed input units, 12 a side
* Every unit capacitor is a separate instance, so each draws its own mismatch.
Xinput_fixed_p1 vinp sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_p2 vinp sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_p3 vinp sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_p4 vinp sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_p5 vinp sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_p6 vinp sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_p7 vinp sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_p8 vinp sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_p9 vinp sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_p10 vinp sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_p11 vinp sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_p12 vinp sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5

Xinput_fixed_n1 vinn sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_n2 vinn sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_n3 vinn sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_n4 vinn sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_n5 vinn sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_n6 vinn sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_n7 vinn sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_n8 vinn sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_n9 vinn sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_n10 vinn sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_n11 vinn sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_fixed_n12 vinn sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Switched input units, 36 a side
Xinput_range_p1 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p2 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p3 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p4 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p5 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p6 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p7 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p8 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p9 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p10 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p11 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p12 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p13 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p14 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p15 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p16 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p17 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p18 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p19 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p20 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p21 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p22 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p23 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p24 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p25 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p26 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p27 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p28 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p29 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p30 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p31 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p32 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p33 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p34 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p35 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_p36 vinp bankp sky130_fd_pr__cap_mim_m3_1 w=5 l=5

Xinput_range_n1 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n2 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n3 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n4 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n5 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n6 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n7 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n8 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n9 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n10 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n11 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n12 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n13 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n14 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n15 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n16 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n17 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n18 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n19 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n20 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n21 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n22 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n23 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n24 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n25 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n26 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n27 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n28 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n29 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n30 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n31 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n32 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n33 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n34 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n35 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_range_n36 vinn bankn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Crossed feedback units, 6 a side
* The bottom plate faces the summing node, as in the input arrays.
Xfeedback_p1 outn sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xfeedback_p2 outn sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xfeedback_p3 outn sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xfeedback_p4 outn sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xfeedback_p5 outn sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xfeedback_p6 outn sump sky130_fd_pr__cap_mim_m3_1 w=5 l=5

Xfeedback_n1 outp sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xfeedback_n2 outp sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xfeedback_n3 outp sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xfeedback_n4 outp sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xfeedback_n5 outp sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xfeedback_n6 outp sumn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Packet pair
Xpacket_a topa bota sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xpacket_b topb botb sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Range switches
* Wide, so that 1.8 pF behind 0.3 kOhm puts its zero near 300 MHz, far above the
* 30 MHz loop crossover. Ron 0.15 kOhm tt, 0.24 kOhm ss_cold at 0.5 V.
Xrange_p bankp rng sump vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrange_n bankn rng sumn vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Park the bank at vcm in range 2, Ron 0.3 kOhm
Xpark_p bankp rng_b vcm vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpark_n bankn rng_b vcm vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Autozero switches
* Small, for little injection when az opens. Ron 1.8 kOhm tt, 3.2 kOhm ss_cold
* settles 2.7 pF in 9 ns.
Xzero_p sump az vcm vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xzero_n sumn az vcm vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Cancel their injection with half-size dummies
Xzero_dummy_p sump az_b sump vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xzero_dummy_n sumn az_b sumn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Short the outputs
* The second stage carries a few uA of mismatch while the outputs are shorted, and
* Cf keeps whatever differential the short leaves, so Ron is 80 Ohm (120 Ohm ss_cold).
Xshort outp az outn vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Packet crossbar
* Four alike, so their injection matches. Ron 3.2 kOhm at ss_cold puts 0.16 ns on Cu.
Xcross_ap topa conp sump vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcross_bn topb conp sumn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcross_an topa conn sumn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcross_bp topb conn sump vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Cancel their summing-side injection with half-size dummies
Xcross_dummy_ap sump conp_b sump vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcross_dummy_bn sumn conp_b sumn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcross_dummy_an sumn conn_b sumn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcross_dummy_bp sump conn_b sump vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reset the top plates to vcm, Ron 3 kOhm
Xreset_a topa rst vcm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xreset_b topb rst vcm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Drive the bottom plates
* vpkh needs lvt PMOS, whose Vsg of 1.2 V leaves about 0.5 V of drive at ss_cold.
* Ron 4 kOhm at vpkh and 1.1 kOhm at vpkl, both small beside the shaping resistors.
Xhigh_a drva stp vpkh vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow_a drva stp vpkl vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhigh_b drvb stp_b vpkh vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow_b drvb stp_b vpkl vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Shape the bottom-plate edges
* A fast plate edge kicks the output outward before the OTA answers. A single
* 200 kOhm section (10 ns) still kicked 10 to 13 mV. Two sections, 25 kOhm on 6 Cu and
* then 150 kOhm on the packet unit, start the edge slowly and settle with 12 and 5 ns,
* which halves the kick and leaves about 0.1 % of the step after 100 ns of connect.
Xsoft_a drva mida vssa sky130_fd_pr__res_xhigh_po w=0.35 l=3.4
Xsoft_a1 mida vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xsoft_a2 mida vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xsoft_a3 mida vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xsoft_a4 mida vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xsoft_a5 mida vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xsoft_a6 mida vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xslow_a mida bota vssa sky130_fd_pr__res_xhigh_po w=0.35 l=20.4

Xsoft_b drvb midb vssa sky130_fd_pr__res_xhigh_po w=0.35 l=3.4
Xsoft_b1 midb vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xsoft_b2 midb vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xsoft_b3 midb vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xsoft_b4 midb vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xsoft_b5 midb vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xsoft_b6 midb vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xslow_b midb botb vssa sky130_fd_pr__res_xhigh_po w=0.35 l=20.4

* Bypass the resistors in reset
* Both sections must be back at rest when rst falls, because the charge that the
* next fold delivers is set by the bottom plate at the moment the top plate floats.
* Four time constants in 40 ns would leave 16 mV, so every node is driven directly.
* The plate switches stay at minimum size for little injection (Ron 20 kOhm and
* 2 kOhm on Cu); the middle nodes carry 6 Cu and get Ron 8 kOhm and 2 kOhm.
Xbypass_a bota rst_b vpkh vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbypass_b botb rst vpkl vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbypass_mid_a mida rst_b vpkh vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbypass_mid_b midb rst vpkl vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends colfold_modulator
