Colfold packet bench: offset after autozero and up/down fold steps in both ranges

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice

* One channel core with its pads, references and switch drivers
.subckt packet_core input_p input_n vinp vinn outp outn range az_hold_in az_in conp_in conn_in
+ stp_in rst_in vdda vddd

* Pads
Rpad_p input_p vinp 1k
Cpad_p vinp 0 2p
Rpad_n input_n vinn 1k
Cpad_n vinn 0 2p

* References through 1 kOhm
Vcm vcm_source 0 0.5
Rcm vcm_source vcm 1k
Vpkh vpkh_source 0 1.2
Rpkh vpkh_source vpkh 1k
Vpkl vpkl_source 0 0.3
Rpkl vpkl_source vpkl 1k

* Bias currents
Iota ota_bias 0 2u
Icmfb cmfb_bias 0 2u

* Switch drivers
Xrange range 0 0 vddd vddd rng sky130_fd_sc_hd__buf_2
Xrange_b range 0 0 vddd vddd rng_b sky130_fd_sc_hd__inv_2
Xhold az_hold_in 0 0 vddd vddd az_hold sky130_fd_sc_hd__buf_2
Xhold_b az_hold_in 0 0 vddd vddd az_hold_b sky130_fd_sc_hd__inv_2
Xzero az_in 0 0 vddd vddd az sky130_fd_sc_hd__buf_2
Xzero_b az_in 0 0 vddd vddd az_b sky130_fd_sc_hd__inv_2
Xconp conp_in 0 0 vddd vddd conp sky130_fd_sc_hd__buf_2
Xconp_b conp_in 0 0 vddd vddd conp_b sky130_fd_sc_hd__inv_2
Xconn conn_in 0 0 vddd vddd conn sky130_fd_sc_hd__buf_2
Xconn_b conn_in 0 0 vddd vddd conn_b sky130_fd_sc_hd__inv_2
Xstep stp_in 0 0 vddd vddd stp sky130_fd_sc_hd__buf_2
Xstep_b stp_in 0 0 vddd vddd stp_b sky130_fd_sc_hd__inv_2
Xreset rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
Xreset_b rst_in 0 0 vddd vddd rst_b sky130_fd_sc_hd__inv_2

* Core
Xota sump sumn outp outn cmc az_hold az_hold_b ota_bias vdda 0 colfold_ota
Xcmfb outp outn vcm cmc cmfb_bias vdda 0 colfold_cmfb
Xmodulator vinp vinn sump sumn outp outn vcm vpkh vpkl rng rng_b az az_b conp conp_b conn conn_b
+ stp stp_b rst rst_b vdda 0 colfold_modulator
.ends packet_core

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* Inputs at vsensor/2 common mode
* Each range steps its input to put the output near +0.3 V before the up fold and near
* -0.3 V before the down fold.
.param vin_cm = {vsensor/2}
Vin2_p input2_p 0 pwl(0 {vin_cm} 2.7u {vin_cm} 2.701u {vin_cm+0.075} 3.6u {vin_cm+0.075} 3.601u {vin_cm})
Vin2_n input2_n 0 pwl(0 {vin_cm} 2.7u {vin_cm} 2.701u {vin_cm-0.075} 3.6u {vin_cm-0.075} 3.601u {vin_cm})
Vin8_p input8_p 0 pwl(0 {vin_cm} 2.7u {vin_cm} 2.701u {vin_cm+0.01875} 3.6u {vin_cm+0.01875} 3.601u {vin_cm})
Vin8_n input8_n 0 pwl(0 {vin_cm} 2.7u {vin_cm} 2.701u {vin_cm-0.01875} 3.6u {vin_cm-0.01875} 3.601u {vin_cm})

* Ranges
Vrange2 range2 0 0
Vrange8 range8 0 {vdd}

* Phases on the 20 ns clock grid
* A priming fold runs inside the autozero, so every measured fold follows a full reset of the
* packet. az_hold opens one clock before az. Each fold is 5 clocks connect with stp, 1 clock
* isolate, 2 clocks reset and 2 clocks settle. The up fold starts at 3.3 us, the down fold at 4.2 us.
Vaz_hold az_hold_in 0 pwl(0 {vdd} 2.4u {vdd} 2.401u 0)
Vaz az_in 0 pwl(0 {vdd} 2.42u {vdd} 2.421u 0)
Vconp conp_in 0 pwl(0 0 0.44u 0 0.441u {vdd} 0.54u {vdd} 0.541u 0 3.3u 0 3.301u {vdd} 3.4u {vdd}
+ 3.401u 0)
Vconn conn_in 0 pwl(0 0 4.2u 0 4.201u {vdd} 4.3u {vdd} 4.301u 0)
Vstp stp_in 0 pwl(0 0 0.44u 0 0.441u {vdd} 0.56u {vdd} 0.561u 0 3.3u 0 3.301u {vdd} 3.42u {vdd}
+ 3.421u 0 4.2u 0 4.201u {vdd} 4.32u {vdd} 4.321u 0)
Vrst rst_in 0 pwl(0 {vdd} 0.4u {vdd} 0.401u 0 0.56u 0 0.561u {vdd} 2.42u {vdd} 2.421u 0 3.42u 0
+ 3.421u {vdd} 3.46u {vdd} 3.461u 0 4.32u 0 4.321u {vdd} 4.36u {vdd} 4.361u 0)

* Range 2 and range 8
Xg2 input2_p input2_n g2_vinp g2_vinn g2_outp g2_outn range2 az_hold_in az_in conp_in conn_in
+ stp_in rst_in vdda vddd packet_core
Xg8 input8_p input8_n g8_vinp g8_vinn g8_outp g8_outn range8 az_hold_in az_in conp_in conn_in
+ stp_in rst_in vdda vddd packet_core

.control
save v(g2_outp) v(g2_outn) v(g8_outp) v(g8_outn)
tran 0.5n 4.5u

* Read each range
let kick_mv = 0
foreach g 2 8
  if $g = 2
    let out = v(g2_outp) - v(g2_outn)
  else
    let out = v(g8_outp) - v(g8_outn)
  end

  * Offset at rest after az opens, at zero input
  meas tran rest avg out from=2.62u to=2.68u

  * Output around each fold
  meas tran before_up avg out from=3.26u to=3.295u
  meas tran after_up avg out from=3.56u to=3.595u
  meas tran before_down avg out from=4.16u to=4.195u
  meas tran after_down avg out from=4.46u to=4.495u

  * Outward moves during each fold
  meas tran start_up find out at=3.3u
  meas tran peak_up max out from=3.3u to=3.5u
  meas tran start_down find out at=4.2u
  meas tran trough_down min out from=4.2u to=4.4u

  let vos = 1000 * rest / $g
  let up = 1000 * (before_up - after_up)
  let down = 1000 * (after_down - before_down)
  let match = 100 * (up - down) / ((up + down) / 2)
  echo "vos_g{$g}_mv = $&vos"
  echo "step_up_g{$g}_mv = $&up"
  echo "step_down_g{$g}_mv = $&down"

  * Keep the largest outward move
  let kick_up = 1000 * (peak_up - start_up)
  let kick_down = 1000 * (start_down - trough_down)
  if kick_up > kick_mv
    let kick_mv = kick_up
  end
  if kick_down > kick_mv
    let kick_mv = kick_down
  end

  * Fail a fold that moves the output away from 0 V
  if (abs(after_up) >= abs(before_up)) | (abs(after_down) >= abs(before_down))
    echo "range $g: a fold moved the output away from 0 V, so match_g{$g}_pct is failed at 100"
    let match = 100
  end
  echo "match_g{$g}_pct = $&match"
end
echo "kick_mv = $&kick_mv"
.endc

.end
