Colfold common-mode start-up

* The supplies ramp from 0 V in 2 us, and the bias currents, references and inputs
* follow them. The channel holds autozero until 6 us, then floats, and the output
* common mode is read 10 us after the ramp from the transient.

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice

* Supplies
Vdda vdda 0 pwl(0 0 2u {vdd})
Vddd vddd 0 pwl(0 0 2u {vdd})

* Bias pins
Ibias_ota ibias_ota 0 pwl(0 0 2u 2u)
Ibias_cmfb ibias_cmfb 0 pwl(0 0 2u 2u)

* References
Vcm_src vcm_src 0 pwl(0 0 2u 0.5)
Rcm vcm_src vcm 1k
Vpkh_src vpkh_src 0 pwl(0 0 2u 1.2)
Rpkh vpkh_src vpkh 1k
Vpkl_src vpkl_src 0 pwl(0 0 2u 0.3)
Rpkl vpkl_src vpkl 1k

* Inputs at the sensor common mode
Vinp_src vinp_src 0 pwl(0 0 2u {vsensor/2})
Rinp vinp_src vinp 1k
Cpadp vinp 0 2p
Vinn_src vinn_src 0 pwl(0 0 2u {vsensor/2})
Rinn vinn_src vinn 1k
Cpadn vinn 0 2p

* Controls: range 2, autozero and packet reset until 6 us
Vaz az_in 0 pwl(0 0 2u {vdd} 6u {vdd} 6.001u 0)
Vlow low_in 0 0
Xbuf_rng low_in 0 0 vddd vddd rng sky130_fd_sc_hd__buf_2
Xinv_rng low_in 0 0 vddd vddd rng_b sky130_fd_sc_hd__inv_1
Xbuf_az az_in 0 0 vddd vddd az sky130_fd_sc_hd__buf_2
Xinv_az az_in 0 0 vddd vddd az_b sky130_fd_sc_hd__inv_1
Xbuf_hold az_in 0 0 vddd vddd az_hold sky130_fd_sc_hd__buf_2
Xinv_hold az_in 0 0 vddd vddd az_hold_b sky130_fd_sc_hd__inv_1
Xbuf_conp low_in 0 0 vddd vddd conp sky130_fd_sc_hd__buf_2
Xinv_conp low_in 0 0 vddd vddd conp_b sky130_fd_sc_hd__inv_1
Xbuf_conn low_in 0 0 vddd vddd conn sky130_fd_sc_hd__buf_2
Xinv_conn low_in 0 0 vddd vddd conn_b sky130_fd_sc_hd__inv_1
Xbuf_stp low_in 0 0 vddd vddd stp sky130_fd_sc_hd__buf_2
Xinv_stp low_in 0 0 vddd vddd stp_b sky130_fd_sc_hd__inv_1
Xbuf_rst az_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
Xinv_rst az_in 0 0 vddd vddd rst_b sky130_fd_sc_hd__inv_1

* Device under test
Xota sump sumn outp outn cmc az_hold ibias_ota vdda 0 colfold_ota
Xcmfb outp outn vcm cmc ibias_cmfb vdda 0 colfold_cmfb
Xmod vinp vinn sump sumn outp outn vcm vpkh vpkl rng rng_b az az_b
+ conp conp_b conn conn_b stp stp_b rst rst_b vdda 0 colfold_modulator

* Comparators, up and down
Vthp_src vthp_src 0 pwl(0 0 2u 0.65)
Rthp vthp_src vthp 1k
Vthn_src vthn_src 0 pwl(0 0 2u 0.35)
Rthn vthn_src vthn 1k
Ibias_up ibias_up 0 pwl(0 0 2u 2u)
Ibias_dn ibias_dn 0 pwl(0 0 2u 2u)
Xup outp outn vthp vthn up_out az_hold az_hold_b az az_b ibias_up vdda 0 colfold_comparator
Xdn outn outp vthp vthn dn_out az_hold az_hold_b az az_b ibias_dn vdda 0 colfold_comparator
Xinv_up up_out 0 0 vddd vddd up_flag sky130_fd_sc_hd__inv_1
Xinv_dn dn_out 0 0 vddd vddd dn_flag sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set noaskquit
save v(outp) v(outn) v(vcm) v(sump) v(sumn) v(cmc) i(vdda)
tran 2n 12u
let cm = (v(outp)+v(outn))/2-v(vcm)
meas tran cm_end find cm at=12u
let cm_error_mv = abs(cm_end)*1000
echo "cm_error_mv = $&cm_error_mv"
meas tran idd_end find i(vdda) at=12u
meas tran cm_after_ramp find cm at=3u
.endc

.end
