Colfold gain bench: closed-loop gain in both ranges

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice
.include $ROOT/ip/colfold_channel.spice

.include $ROOT/benches/channel_core.spice

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* Inputs at vsensor/2 common mode
* Each range steps its differential input by a third of a fold step, 180 ns after az opens.
.param vin_cm = {vsensor/2}
.param step2 = 0.05
.param step8 = 0.0125
Vin2_p input2_p 0 pwl(0 {vin_cm} 2.6u {vin_cm} 2.601u {vin_cm+step2/2})
Vin2_n input2_n 0 pwl(0 {vin_cm} 2.6u {vin_cm} 2.601u {vin_cm-step2/2})
Vin8_p input8_p 0 pwl(0 {vin_cm} 2.6u {vin_cm} 2.601u {vin_cm+step8/2})
Vin8_n input8_n 0 pwl(0 {vin_cm} 2.6u {vin_cm} 2.601u {vin_cm-step8/2})

* Ranges
Vrange2 range2 0 0
Vrange8 range8 0 {vdd}

* Autozero for 2.4 us, then static
* az_hold opens one clock before az and rst. The packet stays parked.
Vaz_hold az_hold 0 pwl(0 {vdd} 2.4u {vdd} 2.401u 0)
Vaz az 0 pwl(0 {vdd} 2.42u {vdd} 2.421u 0)
Vrst rst 0 pwl(0 {vdd} 2.42u {vdd} 2.421u 0)
Vconp conp 0 0
Vconn conn 0 0
Vstp stp 0 0

* Range 2 and range 8
Xg2 input2_p input2_n g2_vinp g2_vinn g2_outp g2_outn az_hold az_hold az conp conn stp rst range2
+ g2_cmp_up g2_cmp_down vdda vddd channel_core
Xg8 input8_p input8_n g8_vinp g8_vinn g8_outp g8_outn az_hold az_hold az conp conn stp rst range8
+ g8_cmp_up g8_cmp_down vdda vddd channel_core

* Tighten reltol
* The summing nodes float after the autozero, so integration error shows as gain error.
.options reltol=1e-5

* Solve with KLU, which is faster on the extracted core
.options klu

.control
set num_threads=1
save v(g2_outp) v(g2_outn) v(g8_outp) v(g8_outn) v(g2_vinp) v(g2_vinn) v(g8_vinp) v(g8_vinn)
* Allow 5 ns steps after the input step
* The print step alone would cap every step.
tran 0.5n 3.6u 0 5n

* Gain between the modulator's pins in each range
foreach g 2 8
  if $g = 2
    let out = v(g2_outp) - v(g2_outn)
    let in = v(g2_vinp) - v(g2_vinn)
  else
    let out = v(g8_outp) - v(g8_outn)
    let in = v(g8_vinp) - v(g8_vinn)
  end
  meas tran out_before avg out from=2.5u to=2.595u
  meas tran in_before avg in from=2.5u to=2.595u
  meas tran out_after avg out from=3.5u to=3.595u
  meas tran in_after avg in from=3.5u to=3.595u
  let gain = (out_after - out_before) / (in_after - in_before)
  echo "g{$g} = $&gain"
end
.endc

.end
