Colfold OTA stability

* The differential and common-mode loops are broken at the OTA outputs with Tian's
* method. A series voltage probe and a shunt current probe run one at a time, so the
* operating point never changes. The autozero loop has no break point outside the
* OTA. Its return ratio comes from the two-port admittances between the first-stage
* outputs and the auxiliary gates, where the auxiliary pair's forward transfer is the
* only non-reciprocal path.

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* Bias pins
Ibias_ota ibias_ota 0 2u
Ibias_cmfb ibias_cmfb 0 2u

* References
Vcm_src vcm_src 0 0.5
Rcm vcm_src vcm 1k
Vpkh_src vpkh_src 0 1.2
Rpkh vpkh_src vpkh 1k
Vpkl_src vpkl_src 0 0.3
Rpkl vpkl_src vpkl 1k

* Inputs at the sensor common mode
Vinp_src vinp_src 0 {vsensor/2}
Rinp vinp_src vinp 1k
Cpadp vinp 0 2p
Vinn_src vinn_src 0 {vsensor/2}
Rinn vinn_src vinn 1k
Cpadn vinn 0 2p

* Static controls
Vrng rng_in 0 0
Vaz az_in 0 0
Vlow low_in 0 0
Xbuf_rng rng_in 0 0 vddd vddd rng sky130_fd_sc_hd__buf_2
Xinv_rng rng_in 0 0 vddd vddd rng_b sky130_fd_sc_hd__inv_1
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
Xota sump sumn drvp drvn cmc az_hold ibias_ota vdda 0 colfold_ota
Xcmfb outp outn vcm cmc ibias_cmfb vdda 0 colfold_cmfb
Xmod vinp vinn sump sumn outp outn vcm vpkh vpkl rng rng_b az az_b
+ conp conp_b conn conn_b stp stp_b rst rst_b vdda 0 colfold_modulator

* Comparators, up and down
Vthp_src vthp_src 0 0.65
Rthp vthp_src vthp 1k
Vthn_src vthn_src 0 0.35
Rthn vthn_src vthn 1k
Ibias_up ibias_up 0 2u
Ibias_dn ibias_dn 0 2u
Xup outp outn vthp vthn up_out az_hold az_hold_b az az_b ibias_up vdda 0 colfold_comparator
Xdn outn outp vthp vthn dn_out az_hold az_hold_b az az_b ibias_dn vdda 0 colfold_comparator
Xinv_up up_out 0 0 vddd vddd up_flag sky130_fd_sc_hd__inv_1
Xinv_dn dn_out 0 0 vddd vddd dn_flag sky130_fd_sc_hd__inv_1

* Summing-node and packet top-plate DC paths for the AC analysis
* These nodes float between autozero and reset, so without a path the operating
* point fails to converge and ngspice falls back to a transient one.
Rdc_p sump vcm 1G
Rdc_n sumn vcm 1G
Rtop_a xmod.topa vcm 1G
Rtop_b xmod.topb vcm 1G
.nodeset v(sump)=0.5 v(sumn)=0.5 v(xmod.bankp)=0.5 v(xmod.bankn)=0.5 v(xmod.topa)=0.5 v(xmod.topb)=0.5
+ v(xcmfb.sense)=0.5

* Allow more DC iterations
* At ff_hot the range 8 operating point needs more than the default 100 Newton
* steps, and a failed one silently becomes a transient one with the floating nodes
* left where the ramp put them.
.option itl1=1000

* Hold-node DC path at the level stored in autozero
* The control section sets the sources to the hold levels of the autozero
* operating point before it opens the switches.
Vhold_p hold_p 0 0.6
Vhold_n hold_n 0 0.6
Rhold_p xota.azp hold_p 1G
Rhold_n xota.azn hold_n 1G

* Comparator gate DC paths at the levels stored in autozero
* With az open the comparator gates float on their storage capacitors, and without
* a path their operating point is left to gmin and junction leakage, which can put
* the pairs off or in triode and change the load on the OTA outputs. The control
* section sets these sources to the gate levels of the autozero operating point,
* moved as the plates move them when az opens with the outputs at vcm. Each plate
* steps 0.15 V, and the gate follows by k, 0.84 to 0.88 over the corners. At the
* stored level alone a comparator would sit exactly at its trip point, with its
* high-gain nodes at an arbitrary level.
Vgate_up_a gate_up_a 0 0.6
Vgate_up_b gate_up_b 0 0.6
Vgate_dn_a gate_dn_a 0 0.6
Vgate_dn_b gate_dn_b 0 0.6
Rgate_up_a xup.gate_a gate_up_a 1G
Rgate_up_b xup.gate_b gate_up_b 1G
Rgate_dn_a xdn.gate_a gate_dn_a 1G
Rgate_dn_b xdn.gate_b gate_dn_b 1G

* Loop probes at the OTA outputs
Vprobe_p outp drvp dc 0 ac 0
Vprobe_n outn drvn dc 0 ac 0
Iprobe_p 0 drvp dc 0 ac 0
Iprobe_n 0 drvn dc 0 ac 0

* Autozero probes at the first-stage outputs and auxiliary gates
Iaux_op 0 xota.o1p dc 0 ac 0
Iaux_on 0 xota.o1n dc 0 ac 0 180
Iaux_gp 0 xota.azp dc 0 ac 0
Iaux_gn 0 xota.azn dc 0 ac 0 180

.control
set num_threads=1
set noaskquit

* Sources change through alter, never reset, so that every operating point starts
* from the last converged one.
let supply = @vdda[dc]

* Settle the autozero loop and keep its stored levels
alter vaz dc = $&supply
op
let hp = v(xota.azp)
let hn = v(xota.azn)
set holdp_value = "$&hp"
set holdn_value = "$&hn"
let up_a = v(xup.gate_a) + 0.86 * 0.15
let up_b = v(xup.gate_b) - 0.86 * 0.15
let dn_a = v(xdn.gate_a) + 0.86 * 0.15
let dn_b = v(xdn.gate_b) - 0.86 * 0.15
set up_a_value = "$&up_a"
set up_b_value = "$&up_b"
set dn_a_value = "$&dn_a"
set dn_b_value = "$&dn_b"

* Measure the autozero loop, current into the first-stage outputs
alter @iaux_op[acmag] = 1
alter @iaux_on[acmag] = 1
ac dec 40 1 10g
let z11 = (v(xota.o1p)-v(xota.o1n))/2
let za1 = (v(xota.azp)-v(xota.azn))/2

* Measure the autozero loop, current into the auxiliary gates
alter @iaux_op[acmag] = 0
alter @iaux_on[acmag] = 0
alter @iaux_gp[acmag] = 1
alter @iaux_gn[acmag] = 1
ac dec 40 1 10g
let z1a = (v(xota.o1p)-v(xota.o1n))/2
let zaa = (v(xota.azp)-v(xota.azn))/2
let z11 = ac1.z11
let za1 = ac1.za1
alter @iaux_gp[acmag] = 0
alter @iaux_gn[acmag] = 0

* Form the return ratio of the auxiliary gate's forward transfer
let det = z11*zaa-z1a*za1
let y11 = zaa/det
let yaa = z11/det
let y1a = -z1a/det
let ya1 = -za1/det
let loop_gain = -(y1a-ya1)*ya1/(y11*yaa-ya1*ya1)
let tdb = db(loop_gain)
let tph = cph(loop_gain)*180/pi
meas ac az_ugf when tdb=0 fall=1
meas ac az_ph find tph at=az_ugf
let pm_az = 180+az_ph
set pm_az_value = "$&pm_az"

* Hold the stored levels and open the autozero switches
alter vhold_p dc = $holdp_value
alter vhold_n dc = $holdn_value
alter vgate_up_a dc = $up_a_value
alter vgate_up_b dc = $up_b_value
alter vgate_dn_a dc = $dn_a_value
alter vgate_dn_b dc = $dn_b_value
alter vaz dc = 0

* Check the operating point
* The sense resistors can settle at a false point of hundreds of volts, so no
* figure is printed unless the outputs and the sense node lie inside the supply.
op
set operating_ok_value = 1
foreach level outp outn xcmfb.sense
  if v($level) lt 0.2
    set operating_ok_value = 0
  end
  if v($level) gt 0.8
    set operating_ok_value = 0
  end
end

* Range 2 differential loop, voltage probe
alter vrng dc = 0
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 180
ac dec 40 1 10g
let tv = -(v(drvp)-v(drvn))/(v(outp)-v(outn))
let gain = (v(drvp)-v(drvn))/(v(sump)-v(sumn))
let gain1 = (v(xota.o1p)-v(xota.o1n))/(v(sump)-v(sumn))
let a_g2 = db(gain[0])
set a_g2_value = "$&a_g2"
let a1_g2 = db(gain1[0])
set a1_g2_value = "$&a1_g2"
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0

* Range 2 differential loop, current probe
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 180
ac dec 40 1 10g
let probe_current = (i(vprobe_p)-i(vprobe_n))/2
let ti = -(probe_current+1)/probe_current
let tv = ac3.tv
let loop_gain = (tv*ti-1)/(tv+ti+2)
let tdb = db(loop_gain)
let tph = cph(loop_gain)*180/pi
meas ac g2_ugf when tdb=0 fall=1
meas ac g2_ph find tph at=g2_ugf
let pm_g2 = 180+g2_ph
set pm_g2_value = "$&pm_g2"
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @iprobe_n[acphase] = 0

* Range 2 common-mode loop, voltage probe
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 0
ac dec 40 1 10g
let tv = -(v(drvp)+v(drvn))/(v(outp)+v(outn))
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0

* Range 2 common-mode loop, current probe
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 40 1 10g
let probe_current = (i(vprobe_p)+i(vprobe_n))/2
let ti = -(probe_current+1)/probe_current
let tv = ac5.tv
let loop_gain = (tv*ti-1)/(tv+ti+2)
let tdb = db(loop_gain)
let tph = cph(loop_gain)*180/pi
meas ac cm2_ugf when tdb=0 fall=1
meas ac cm2_ph find tph at=cm2_ugf
let pm_cm2 = 180+cm2_ph
set pm_cm2_value = "$&pm_cm2"
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0

* Range 8 differential loop, voltage probe
* The range change moves the operating point, so it is checked again.
alter vrng dc = $&supply
op
foreach level outp outn xcmfb.sense
  if v($level) lt 0.2
    set operating_ok_value = 0
  end
  if v($level) gt 0.8
    set operating_ok_value = 0
  end
end
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 180
ac dec 40 1 10g
let tv = -(v(drvp)-v(drvn))/(v(outp)-v(outn))
let gain = (v(drvp)-v(drvn))/(v(sump)-v(sumn))
let gain1 = (v(xota.o1p)-v(xota.o1n))/(v(sump)-v(sumn))
let a_g8 = db(gain[0])
set a_g8_value = "$&a_g8"
let a1_g8 = db(gain1[0])
set a1_g8_value = "$&a1_g8"
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0

* Range 8 differential loop, current probe
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 180
ac dec 40 1 10g
let probe_current = (i(vprobe_p)-i(vprobe_n))/2
let ti = -(probe_current+1)/probe_current
let tv = ac7.tv
let loop_gain = (tv*ti-1)/(tv+ti+2)
let tdb = db(loop_gain)
let tph = cph(loop_gain)*180/pi
meas ac g8_ugf when tdb=0 fall=1
meas ac g8_ph find tph at=g8_ugf
let pm_g8 = 180+g8_ph
set pm_g8_value = "$&pm_g8"
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @iprobe_n[acphase] = 0

* Range 8 common-mode loop, voltage probe
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 0
ac dec 40 1 10g
let tv = -(v(drvp)+v(drvn))/(v(outp)+v(outn))
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0

* Range 8 common-mode loop, current probe
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 40 1 10g
let probe_current = (i(vprobe_p)+i(vprobe_n))/2
let ti = -(probe_current+1)/probe_current
let tv = ac9.tv
let loop_gain = (tv*ti-1)/(tv+ti+2)
let tdb = db(loop_gain)
let tph = cph(loop_gain)*180/pi
meas ac cm8_ugf when tdb=0 fall=1
meas ac cm8_ph find tph at=cm8_ugf
let pm_cm8 = 180+cm8_ph
set pm_cm8_value = "$&pm_cm8"
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0

* Report the worse range where a figure covers both
let pm_cm = $pm_cm2_value
if $pm_cm8_value < $pm_cm2_value
  let pm_cm = $pm_cm8_value
end
let a_db = $a_g2_value
if $a_g8_value < $a_g2_value
  let a_db = $a_g8_value
end
let a1_db = $a1_g2_value
if $a1_g8_value < $a1_g2_value
  let a1_db = $a1_g8_value
end
if $operating_ok_value > 0
  echo "pm_g2_deg = $pm_g2_value"
  echo "pm_g8_deg = $pm_g8_value"
  echo "pm_cm_deg = $&pm_cm"
  echo "pm_az_deg = $pm_az_value"
  echo "a1_db = $&a1_db"
  echo "a_db = $&a_db"
else
  echo "false operating point: the outputs or the sense node left 0.2 to 0.8 V"
end
.endc

.end
