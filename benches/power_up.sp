Colfold power-up bench: offset after autozero from a fast power-up, in both ranges

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice
.include $ROOT/ip/colfold_channel.spice

* Supplies, references, bias and inputs rise together from 0 V to their levels
* in 0.2 us. The sequencer leaves reset and sees az_in high as they settle, so
* az, az_hold and cmp_hold close three clocks later. az_in falls hold after the
* settle, az_hold and cmp_hold open three clocks later and az one clock after
* them, as the sequencer opens them. The packet stays in reset throughout.
.param settle = 0.2u
.param clock = 20n
.param edge = 1n
.param hold = 2u
.param close = {settle + 3 * clock}
.param open = {settle + hold + 4 * clock}

* Channel with its pads, ramped references and bias
* Each range has its own references through 1 kOhm, as in the other benches.
.subckt powered_channel input_p input_n outp outn az_hold cmp_hold az rst rng cmp_up cmp_dn vdda vddd
rpad_p input_p vinp 1k
cpad_p vinp 0 2p
rpad_n input_n vinn 1k
cpad_n vinn 0 2p
vvcm vcm_source 0 pwl(0 0 {settle} 0.5)
rvcm vcm_source vcm 1k
vvthp vthp_source 0 pwl(0 0 {settle} 0.65)
rvthp vthp_source vthp 1k
vvthn vthn_source 0 pwl(0 0 {settle} 0.35)
rvthn vthn_source vthn 1k
vvpkh vpkh_source 0 pwl(0 0 {settle} 1.2)
rvpkh vpkh_source vpkh 1k
vvpkl vpkl_source 0 pwl(0 0 {settle} 0.3)
rvpkl vpkl_source vpkl 1k
iota ibias_ota 0 pwl(0 0 {settle} 2u)
icmfb ibias_cmfb 0 pwl(0 0 {settle} 2u)
iup ibias_up 0 pwl(0 0 {settle} 2u)
idn ibias_dn 0 pwl(0 0 {settle} 2u)
xchannel vinp vinn outp outn vcm vthp vthn vpkh vpkl ibias_ota ibias_cmfb ibias_up ibias_dn
+ az_hold cmp_hold az 0 0 0 rst rng cmp_up cmp_dn vdda 0 vddd 0 colfold_channel
.ends powered_channel

* Supplies
Vdda vdda 0 pwl(0 0 {settle} {vdd})
Vddd vddd 0 pwl(0 0 {settle} {vdd})

* Inputs at vsensor/2 common mode
* From 0.2 us after az opens, the input steps the output to +0.15 V and ramps it
* at 0.6 V/us to +0.45 V, then does the same below zero, so that both
* comparators' trip levels are read as in the packet bench. level() gives the
* input on each side for an output level.
.param vin_cm = {vsensor/2}
.param probe = {open + 0.2u}
.func level(output, gain) {output / (2 * gain)}
Vin2_p input2_p 0 pwl(0 0 {settle} {vin_cm}
+ {probe} {vin_cm} {probe+1n} {vin_cm+level(0.15, 2)} {probe+0.5u} {vin_cm+level(0.45, 2)}
+ {probe+0.501u} {vin_cm+level(-0.15, 2)} {probe+1u} {vin_cm+level(-0.45, 2)})
Vin2_n input2_n 0 pwl(0 0 {settle} {vin_cm}
+ {probe} {vin_cm} {probe+1n} {vin_cm-level(0.15, 2)} {probe+0.5u} {vin_cm-level(0.45, 2)}
+ {probe+0.501u} {vin_cm-level(-0.15, 2)} {probe+1u} {vin_cm-level(-0.45, 2)})
Vin8_p input8_p 0 pwl(0 0 {settle} {vin_cm}
+ {probe} {vin_cm} {probe+1n} {vin_cm+level(0.15, 8)} {probe+0.5u} {vin_cm+level(0.45, 8)}
+ {probe+0.501u} {vin_cm+level(-0.15, 8)} {probe+1u} {vin_cm+level(-0.45, 8)})
Vin8_n input8_n 0 pwl(0 0 {settle} {vin_cm}
+ {probe} {vin_cm} {probe+1n} {vin_cm-level(0.15, 8)} {probe+0.5u} {vin_cm-level(0.45, 8)}
+ {probe+0.501u} {vin_cm-level(-0.15, 8)} {probe+1u} {vin_cm-level(-0.45, 8)})

* Phases
Vrange8 range8 0 pwl(0 0 {settle} {vdd})
Vrst rst 0 pwl(0 0 {settle} {vdd})
Vaz_hold az_hold 0 pwl(0 0 {close} 0 {close + edge} {vdd} {open - clock} {vdd} {open - clock + edge} 0)
Vaz az 0 pwl(0 0 {close} 0 {close + edge} {vdd} {open} {vdd} {open + edge} 0)

* Range 2 and range 8
Xg2 input2_p input2_n g2_outp g2_outn az_hold az_hold az rst 0 g2_cmp_up g2_cmp_down vdda vddd
+ powered_channel
Xg8 input8_p input8_n g8_outp g8_outn az_hold az_hold az rst range8 g8_cmp_up g8_cmp_down vdda vddd
+ powered_channel

* Set the tolerances as the packet bench does
.options reltol=1e-4
.options klu

* Start the operating point with source stepping, as the channel fixture does
* Even with every source at 0 V, the first Newton steps overflowed the voltage
* coefficient of a res_xhigh_po segment in 4 of 90 samples.
.options noopiter gminsteps=0

.control
set num_threads=1
save v(g2_outp) v(g2_outn) v(g8_outp) v(g8_outn)
+ v(g2_cmp_up) v(g2_cmp_down) v(g8_cmp_up) v(g8_cmp_down)
+ v(xg2.vcm) v(xg8.vcm) v(vddd)

* Run each hold of az_in after the settle, in us
foreach hold 2 3 4
  alterparam hold = {$hold}u
  reset
  let open = 0.28e-6 + $hold * 1e-6
  let probe = open + 0.2e-6
  let finish = probe + 1.01e-6
  tran 1n $&finish 0 20n
  let logic_half = vecmax(v(vddd)) / 2
  echo "power_up: az held $hold us after the settle, run to $&finish s"

  * Read each range
  foreach g 2 8
    if $g = 2
      let out = v(g2_outp) - v(g2_outn)
      let common = (v(g2_outp) + v(g2_outn)) / 2 - v(xg2.vcm)
      let up_decision = v(g2_cmp_up)
      let down_decision = v(g2_cmp_down)
    else
      let out = v(g8_outp) - v(g8_outn)
      let common = (v(g8_outp) + v(g8_outn)) / 2 - v(xg8.vcm)
      let up_decision = v(g8_cmp_up)
      let down_decision = v(g8_cmp_down)
    end

    * Output common mode as az opens
    let open_read = open - 1e-9
    meas tran common_at_open find common at=$&open_read
    let common_mv = 1000 * common_at_open
    echo "common_g{$g}_hold{$hold}_mv = $&common_mv"

    * Offset at rest after az opens, at zero input
    let rest_from = open + 0.1e-6
    let rest_to = open + 0.16e-6
    meas tran rest avg out from=$&rest_from to=$&rest_to

    * Trip levels of both comparators on the ramps
    let up_from = probe + 0.05e-6
    let up_to = probe + 0.5e-6
    let down_from = probe + 0.55e-6
    let down_to = probe + 1e-6
    * Mark a comparator that never trips on its ramp
    let up_trip = -1
    let down_trip = -1
    meas tran up_trip when up_decision=$&logic_half rise=1 from=$&up_from to=$&up_to
    meas tran down_trip when down_decision=$&logic_half rise=1 from=$&down_from to=$&down_to
    if (up_trip < 0) | (down_trip < 0)
      echo "power_up: range $g gave no trip after a hold of $hold us"
      echo "no_trip_g{$g}_hold{$hold} = 1"
    else
      meas tran threshold_up find out at=$&up_trip
      meas tran threshold_down find out at=$&down_trip
      let threshold_up_mv = 1000 * threshold_up
      let threshold_down_mv = -1000 * threshold_down

      * Refer the window centre to the input, as the packet bench does
      let vos_amplifier = -1000 * rest / $g
      let vos_comparators = (threshold_up_mv - threshold_down_mv) / (2 * $g)
      let vos = vos_amplifier + vos_comparators
      echo "vos_g{$g}_hold{$hold}_mv = $&vos"
    end
  end
end
.endc

.end
