* Colfold channel

* The sequencer's outputs (az_hold cmp_hold az conp conn stp rst rng, at vddd levels)
* reach the switches through kit buffers, and each comparator reaches the
* sequencer through two kit inverters (cmp_up, cmp_dn).
.subckt colfold_channel vinp vinn outp outn vcm vthp vthn vpkh vpkl
+ ibias_ota ibias_cmfb ibias_up ibias_dn
+ az_hold cmp_hold az conp conn stp rst rng cmp_up cmp_dn
+ vdda vssa vddd vssd

* Amplifier, common-mode loop, modulator
xota sump sumn outp outn cmc az_hold_d ibias_ota vdda vssa colfold_ota
xcmfb outp outn vcm cmc ibias_cmfb vdda vssa colfold_cmfb
xmodulator vinp vinn sump sumn outp outn vcm vpkh vpkl rng_d rng_db az_d az_db
+ conp_d conp_db conn_d conn_db stp_d stp_db rst_d rst_db vdda vssa colfold_modulator

* Window comparators, both outputs equally loaded
* Each stores its offset while az is high and then trips at vthp - vthn. Their
* gates hold on cmp_hold, apart from the OTA's az_hold, so that they can store
* again at the re-centre after a calibration while the OTA's store is kept.
xup outp outn vthp vthn up_out cmp_hold_d cmp_hold_db az_d az_db ibias_up vdda vssa colfold_comparator
xdn outn outp vthp vthn dn_out cmp_hold_d cmp_hold_db az_d az_db ibias_dn vdda vssa colfold_comparator

* Restore comparator edges for the logic
xup_inv1 up_out vssd vssd vddd vddd up_b sky130_fd_sc_hd__inv_1
xup_inv2 up_b vssd vssd vddd vddd cmp_up sky130_fd_sc_hd__inv_1
xdn_inv1 dn_out vssd vssd vddd vddd dn_b sky130_fd_sc_hd__inv_1
xdn_inv2 dn_b vssd vssd vddd vddd cmp_dn sky130_fd_sc_hd__inv_1

* Drive the switch gates and their complements
xaz_hold_buf az_hold vssd vssd vddd vddd az_hold_d sky130_fd_sc_hd__buf_2
xcmp_hold_buf cmp_hold vssd vssd vddd vddd cmp_hold_d sky130_fd_sc_hd__buf_2
xcmp_hold_inv cmp_hold vssd vssd vddd vddd cmp_hold_db sky130_fd_sc_hd__inv_2
xaz_buf az vssd vssd vddd vddd az_d sky130_fd_sc_hd__buf_2
xaz_inv az vssd vssd vddd vddd az_db sky130_fd_sc_hd__inv_2
xconp_buf conp vssd vssd vddd vddd conp_d sky130_fd_sc_hd__buf_2
xconp_inv conp vssd vssd vddd vddd conp_db sky130_fd_sc_hd__inv_2
xconn_buf conn vssd vssd vddd vddd conn_d sky130_fd_sc_hd__buf_2
xconn_inv conn vssd vssd vddd vddd conn_db sky130_fd_sc_hd__inv_2
xstp_buf stp vssd vssd vddd vddd stp_d sky130_fd_sc_hd__buf_2
xstp_inv stp vssd vssd vddd vddd stp_db sky130_fd_sc_hd__inv_2
xrst_buf rst vssd vssd vddd vddd rst_d sky130_fd_sc_hd__buf_2
xrst_inv rst vssd vssd vddd vddd rst_db sky130_fd_sc_hd__inv_2

* Range select drives 72 switch gates but is static
xrng_buf rng vssd vssd vddd vddd rng_d sky130_fd_sc_hd__buf_4
xrng_inv rng vssd vssd vddd vddd rng_db sky130_fd_sc_hd__inv_4

* Estimated wire loads of the routing between blocks
Cw_sump sump vssa 5f
Cw_sumn sumn vssa 5f
Cw_outp outp vssa 10f
Cw_outn outn vssa 10f
Cw_cmc cmc vssa 5f
Cw_up_out up_out vssa 3f
Cw_dn_out dn_out vssa 3f
Cw_cmp_up cmp_up vssd 3f
Cw_cmp_dn cmp_dn vssd 3f
Cw_az_hold_d az_hold_d vssd 10f
Cw_cmp_hold_d cmp_hold_d vssd 10f
Cw_cmp_hold_db cmp_hold_db vssd 10f
Cw_az_d az_d vssd 20f
Cw_az_db az_db vssd 20f
Cw_conp_d conp_d vssd 10f
Cw_conp_db conp_db vssd 10f
Cw_conn_d conn_d vssd 10f
Cw_conn_db conn_db vssd 10f
Cw_stp_d stp_d vssd 10f
Cw_stp_db stp_db vssd 10f
Cw_rst_d rst_d vssd 10f
Cw_rst_db rst_db vssd 10f
Cw_rng_d rng_d vssd 40f
Cw_rng_db rng_db vssd 40f
.ends colfold_channel
