Colfold gain bench: closed-loop gain in both ranges

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice
.include $ROOT/ip/colfold_channel.spice

* One channel with its pads, references and bias
.subckt gain_core input_p input_n vinp vinn outp outn range az_hold az conp conn stp rst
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
.ends gain_core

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
Xg2 input2_p input2_n g2_vinp g2_vinn g2_outp g2_outn range2 az_hold az conp conn stp rst
+ vdda vddd gain_core
Xg8 input8_p input8_n g8_vinp g8_vinn g8_outp g8_outn range8 az_hold az conp conn stp rst
+ vdda vddd gain_core

* Tighten reltol
* The summing nodes float after the autozero, so integration error shows as gain error.
.options reltol=1e-5

* Hold the CMFB sense node for the operating point
* res_xhigh_po admits a false DC solution with the sense node far off, which a
* nodeset does not always prevent. .ic frees the node at t = 0, before az opens.
.ic v(xg2.xchannel.xcmfb.sense)=0.5 v(xg8.xchannel.xcmfb.sense)=0.5

.control
save v(g2_outp) v(g2_outn) v(g8_outp) v(g8_outn) v(g2_vinp) v(g2_vinn) v(g8_vinp) v(g8_vinn)
tran 0.5n 3.6u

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
