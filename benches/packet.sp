Colfold packet bench: offset after autozero and up/down fold steps in both ranges

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice
.include $ROOT/ip/colfold_channel.spice

* One channel with its pads, references and bias
.subckt packet_core input_p input_n vinp vinn outp outn range az_hold az conp conn stp rst
+ vdda vddd

* Pads
Rpad_p input_p vinp 1k
Cpad_p vinp 0 2p
Rpad_n input_n vinn 1k
Cpad_n vinn 0 2p

* References through 1 kOhm
Vcm vcm_source 0 0.5
Rcm vcm_source vcm 1k
Vwin vwin_source 0 0.65
Rwin vwin_source vwin 1k
Vpkh vpkh_source 0 1.2
Rpkh vpkh_source vpkh 1k
Vpkl vpkl_source 0 0.3
Rpkl vpkl_source vpkl 1k

* Bias, 2 uA out of each pin
Iota ota_bias 0 2u
Icmfb cmfb_bias 0 2u
Iup up_bias 0 2u
Idown down_bias 0 2u

* Channel, with its kit switch drivers and both comparators
Xchannel vinp vinn outp outn vcm vwin vpkh vpkl ota_bias cmfb_bias up_bias down_bias
+ az_hold az conp conn stp rst range cmp_up cmp_down vdda 0 vddd 0 colfold_channel
.ends packet_core

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* Inputs at vsensor/2 common mode
* Each range steps its input down by a fold step for the priming down fold, back to zero
* for the up fold and down again for the down fold.
.param vin_cm = {vsensor/2}
.param step2 = 0.075
.param step8 = 0.01875
* Then each range ramps its output at 0.6 V/us to +0.6 V and on to -0.6 V, so each
* comparator's trip level can be read.
.param swing2 = 0.15
.param swing8 = 0.0375
Vin2_p input2_p 0 pwl(0 {vin_cm} 2.7u {vin_cm} 2.701u {vin_cm-step2} 3.7u {vin_cm-step2}
+ 3.701u {vin_cm} 5u {vin_cm} 5.001u {vin_cm-step2} 6.4u {vin_cm-step2}
+ 7.4u {vin_cm-step2+swing2} 9.4u {vin_cm-step2-swing2})
Vin2_n input2_n 0 pwl(0 {vin_cm} 2.7u {vin_cm} 2.701u {vin_cm+step2} 3.7u {vin_cm+step2}
+ 3.701u {vin_cm} 5u {vin_cm} 5.001u {vin_cm+step2} 6.4u {vin_cm+step2}
+ 7.4u {vin_cm+step2-swing2} 9.4u {vin_cm+step2+swing2})
Vin8_p input8_p 0 pwl(0 {vin_cm} 2.7u {vin_cm} 2.701u {vin_cm-step8} 3.7u {vin_cm-step8}
+ 3.701u {vin_cm} 5u {vin_cm} 5.001u {vin_cm-step8} 6.4u {vin_cm-step8}
+ 7.4u {vin_cm-step8+swing8} 9.4u {vin_cm-step8-swing8})
Vin8_n input8_n 0 pwl(0 {vin_cm} 2.7u {vin_cm} 2.701u {vin_cm+step8} 3.7u {vin_cm+step8}
+ 3.701u {vin_cm} 5u {vin_cm} 5.001u {vin_cm+step8} 6.4u {vin_cm+step8}
+ 7.4u {vin_cm+step8-swing8} 9.4u {vin_cm+step8+swing8})

* Ranges
Vrange2 range2 0 0
Vrange8 range8 0 {vdd}

* Phases on the 20 ns clock grid
* az_hold opens one clock before az and rst. Each fold has 5 clocks of connect with stp,
* 1 clock of isolate, 2 clocks of reset and 2 clocks of settle. The priming down fold at
* 3.3 us puts a normal reset before the measured up fold at 4.3 us and down fold at 5.6 us.
Vaz_hold az_hold 0 pwl(0 {vdd} 2.4u {vdd} 2.401u 0)
Vaz az 0 pwl(0 {vdd} 2.42u {vdd} 2.421u 0)
Vconp conp 0 pwl(0 0 4.3u 0 4.301u {vdd} 4.4u {vdd} 4.401u 0)
Vconn conn 0 pwl(0 0 3.3u 0 3.301u {vdd} 3.4u {vdd} 3.401u 0 5.6u 0 5.601u {vdd} 5.7u {vdd}
+ 5.701u 0)
Vstp stp 0 pwl(0 0 3.3u 0 3.301u {vdd} 3.42u {vdd} 3.421u 0 4.3u 0 4.301u {vdd} 4.42u {vdd}
+ 4.421u 0 5.6u 0 5.601u {vdd} 5.72u {vdd} 5.721u 0)
Vrst rst 0 pwl(0 {vdd} 2.42u {vdd} 2.421u 0 3.42u 0 3.421u {vdd} 3.46u {vdd} 3.461u 0
+ 4.42u 0 4.421u {vdd} 4.46u {vdd} 4.461u 0 5.72u 0 5.721u {vdd} 5.76u {vdd} 5.761u 0)

* Range 2 and range 8
Xg2 input2_p input2_n g2_vinp g2_vinn g2_outp g2_outn range2 az_hold az conp conn stp rst
+ vdda vddd packet_core
Xg8 input8_p input8_n g8_vinp g8_vinn g8_outp g8_outn range8 az_hold az conp conn stp rst
+ vdda vddd packet_core

* Hold the CMFB sense node for the operating point
* res_xhigh_po admits a false DC solution, and mismatch samples at ss_cold and ff_hot
* put the sense node near -1e15 V with the first stage at vdda. A nodeset did not hold
* it there, so .ic clamps it during the operating point and frees it at t = 0, well
* before az opens.
.ic v(xg2.xchannel.xcmfb.sense)=0.5 v(xg8.xchannel.xcmfb.sense)=0.5

* Tighten reltol
* The summing nodes float between autozeros, and at the default tolerance single samples
* lose up to 0.4 % of a fold step to integration error.
.options reltol=1e-5

.control
save v(g2_outp) v(g2_outn) v(g8_outp) v(g8_outn) v(vddd)
+ v(xg2.cmp_up) v(xg2.cmp_down) v(xg8.cmp_up) v(xg8.cmp_down)
tran 0.5n 9.4u
meas tran logic_high find v(vddd) at=1u
let logic_half = logic_high / 2

* Read each range
let kick_mv = 0
foreach g 2 8
  if $g = 2
    let out = v(g2_outp) - v(g2_outn)
    let up_decision = v(xg2.cmp_up)
    let down_decision = v(xg2.cmp_down)
  else
    let out = v(g8_outp) - v(g8_outn)
    let up_decision = v(xg8.cmp_up)
    let down_decision = v(xg8.cmp_down)
  end

  * Offset at rest after az opens, at zero input
  meas tran rest avg out from=2.62u to=2.68u

  * Output around each measured fold
  meas tran before_up avg out from=4.2u to=4.295u
  meas tran after_up avg out from=4.9u to=4.995u
  meas tran before_down avg out from=5.5u to=5.595u
  meas tran after_down avg out from=6.2u to=6.295u

  * Outward moves during every fold
  meas tran start_prime find out at=3.3u
  meas tran trough_prime min out from=3.3u to=3.5u
  meas tran start_up find out at=4.3u
  meas tran peak_up max out from=4.3u to=4.5u
  meas tran start_down find out at=5.6u
  meas tran trough_down min out from=5.6u to=5.8u

  * Trip levels of both comparators on the slow ramps
  meas tran up_trip when up_decision=$&logic_half rise=1 from=6.4u
  meas tran down_trip when down_decision=$&logic_half rise=1 from=7.4u
  meas tran threshold_up find out at=$&up_trip
  meas tran threshold_down find out at=$&down_trip
  let threshold_up_mv = 1000 * threshold_up
  let threshold_down_mv = -1000 * threshold_down
  echo "threshold_up_g{$g}_mv = $&threshold_up_mv"
  echo "threshold_down_g{$g}_mv = $&threshold_down_mv"
  let threshold_mean_mv = (threshold_up_mv + threshold_down_mv) / 2
  echo "threshold_g{$g}_mv = $&threshold_mean_mv"

  * Refer the window centre to the input
  * The fold levels sit at (T_up - rest)/G and -(T_dn + rest)/G, so their centre
  * moves by the comparators' difference as well as by the amplifier's rest level.
  let vos_amplifier = -1000 * rest / $g
  let vos_comparators = (threshold_up_mv - threshold_down_mv) / (2 * $g)
  let vos = vos_amplifier + vos_comparators
  echo "vos_amplifier_g{$g}_mv = $&vos_amplifier"
  echo "vos_comparators_g{$g}_mv = $&vos_comparators"
  let up = 1000 * (before_up - after_up)
  let down = 1000 * (after_down - before_down)
  let match = 100 * (up - down) / ((up + down) / 2)
  echo "vos_g{$g}_mv = $&vos"
  echo "step_up_g{$g}_mv = $&up"
  echo "step_down_g{$g}_mv = $&down"

  * Keep the largest outward move
  let kick_prime = 1000 * (start_prime - trough_prime)
  let kick_up = 1000 * (peak_up - start_up)
  let kick_down = 1000 * (start_down - trough_down)
  if kick_prime > kick_mv
    let kick_mv = kick_prime
  end
  if kick_up > kick_mv
    let kick_mv = kick_up
  end
  if kick_down > kick_mv
    let kick_mv = kick_down
  end

  * Fail a fold that does not bring the output at least halfway back to 0 V
  if (abs(after_up) > abs(before_up) / 2) | (abs(after_down) > abs(before_down) / 2)
    echo "range $g: a fold moved the output away from 0 V, so match_g{$g}_pct is failed at 100"
    let match = 100
  end
  echo "match_g{$g}_pct = $&match"
end
echo "kick_mv = $&kick_mv"
.endc

.end
