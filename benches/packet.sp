Colfold packet bench: offset after autozero, fold steps, trip levels and forced pairs in both ranges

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
* The folds run at zero input, because an input step would have to settle in
* range 8 before each fold. The input then sets each pair's starting level in
* turn and returns to zero after the last pair. After the pairs each range steps
* its output to +0.15 V and ramps it at 0.6 V/us to +0.45 V, then does the same
* below zero, so that each comparator's trip level can be read. level() gives the
* input on each side for an output level.
.param vin_cm = {vsensor/2}
.func level(output, gain) {output / (2 * gain)}
.param pair1_level = 0.25
.param pair2_level = 0.15
.param pair3_level = 0.05
Vin2_p input2_p 0 pwl(0 {vin_cm}
+ {pair1-move} {vin_cm} {pair1-move+slew} {vin_cm+level(pair1_level, 2)}
+ {pair2-move} {vin_cm+level(pair1_level, 2)} {pair2-move+slew} {vin_cm+level(pair2_level, 2)}
+ {pair3-move} {vin_cm+level(pair2_level, 2)} {pair3-move+slew} {vin_cm+level(pair3_level, 2)}
+ {pairs_end-move} {vin_cm+level(pair3_level, 2)} {pairs_end-move+slew} {vin_cm}
+ {ramps} {vin_cm} {ramps+1n} {vin_cm+level(0.15, 2)} {ramps+0.5u} {vin_cm+level(0.45, 2)}
+ {ramps+0.501u} {vin_cm+level(-0.15, 2)} {ramps+1u} {vin_cm+level(-0.45, 2)})
Vin2_n input2_n 0 pwl(0 {vin_cm}
+ {pair1-move} {vin_cm} {pair1-move+slew} {vin_cm-level(pair1_level, 2)}
+ {pair2-move} {vin_cm-level(pair1_level, 2)} {pair2-move+slew} {vin_cm-level(pair2_level, 2)}
+ {pair3-move} {vin_cm-level(pair2_level, 2)} {pair3-move+slew} {vin_cm-level(pair3_level, 2)}
+ {pairs_end-move} {vin_cm-level(pair3_level, 2)} {pairs_end-move+slew} {vin_cm}
+ {ramps} {vin_cm} {ramps+1n} {vin_cm-level(0.15, 2)} {ramps+0.5u} {vin_cm-level(0.45, 2)}
+ {ramps+0.501u} {vin_cm-level(-0.15, 2)} {ramps+1u} {vin_cm-level(-0.45, 2)})
Vin8_p input8_p 0 pwl(0 {vin_cm}
+ {pair1-move} {vin_cm} {pair1-move+slew} {vin_cm+level(pair1_level, 8)}
+ {pair2-move} {vin_cm+level(pair1_level, 8)} {pair2-move+slew} {vin_cm+level(pair2_level, 8)}
+ {pair3-move} {vin_cm+level(pair2_level, 8)} {pair3-move+slew} {vin_cm+level(pair3_level, 8)}
+ {pairs_end-move} {vin_cm+level(pair3_level, 8)} {pairs_end-move+slew} {vin_cm}
+ {ramps} {vin_cm} {ramps+1n} {vin_cm+level(0.15, 8)} {ramps+0.5u} {vin_cm+level(0.45, 8)}
+ {ramps+0.501u} {vin_cm+level(-0.15, 8)} {ramps+1u} {vin_cm+level(-0.45, 8)})
Vin8_n input8_n 0 pwl(0 {vin_cm}
+ {pair1-move} {vin_cm} {pair1-move+slew} {vin_cm-level(pair1_level, 8)}
+ {pair2-move} {vin_cm-level(pair1_level, 8)} {pair2-move+slew} {vin_cm-level(pair2_level, 8)}
+ {pair3-move} {vin_cm-level(pair2_level, 8)} {pair3-move+slew} {vin_cm-level(pair3_level, 8)}
+ {pairs_end-move} {vin_cm-level(pair3_level, 8)} {pairs_end-move+slew} {vin_cm}
+ {ramps} {vin_cm} {ramps+1n} {vin_cm-level(0.15, 8)} {ramps+0.5u} {vin_cm-level(0.45, 8)}
+ {ramps+0.501u} {vin_cm-level(-0.15, 8)} {ramps+1u} {vin_cm-level(-0.45, 8)})

* Ranges
Vrange2 range2 0 0
Vrange8 range8 0 {vdd}

* Phases on the 20 ns clock grid, as the sequencer runs them
* The operating point is taken with autozero closed and the CMFB sense node
* clamped. Autozero lasts 3 us, the least that the README asks after a power-up.
* az_hold opens one clock before az. The packet stays in reset between packets.
* Each packet opens rst on its decision edge, connects and steps one clock later
* for seven clocks, isolates for one clock and then resets, 13 clocks in all. A
* priming down fold (decision at 3.18 us) lifts the output to +0.3 V, so that the
* measured up fold (3.98 us) returns it to zero as in the channel, and a priming
* up fold (4.78 us) does the same for the measured down fold (5.58 us). Every
* measured fold follows a normal reset. Range 8 settles slowly on the extracted
* core, so the folds are 0.8 us apart and the output is read 0.7 us after each
* decision. A pair is an up packet and a down packet on successive decisions, as
* in the calibration walk, and the input moves six clocks before each pair.
.param clock = 20n
.param edge = 1n
.param connect = {7 * clock}
.param packet = {13 * clock}
.param move = {6 * clock}
.param slew = {clock}
.param fold1 = 3.18u
.param fold2 = 3.98u
.param fold3 = 4.78u
.param fold4 = 5.58u
.param pair1 = 6.5u
.param pair2 = {pair1 + 29 * clock}
.param pair3 = {pair2 + 29 * clock}
.param pairs_end = {pair3 + 29 * clock}
.param ramps = 9.12u
.func fold_on(t) {t + clock}
.func fold_off(t) {t + clock + connect}
.func step_off(t) {t + 2 * clock + connect}
Vaz_hold az_hold 0 pwl(0 {vdd} 3u {vdd} {3u + edge} 0)
Vaz az 0 pwl(0 {vdd} 3.02u {vdd} {3.02u + edge} 0)
Vconp conp 0 pwl(0 0
+ {fold_on(fold2)} 0 {fold_on(fold2) + edge} {vdd} {fold_off(fold2)} {vdd} {fold_off(fold2) + edge} 0
+ {fold_on(fold3)} 0 {fold_on(fold3) + edge} {vdd} {fold_off(fold3)} {vdd} {fold_off(fold3) + edge} 0
+ {fold_on(pair1)} 0 {fold_on(pair1) + edge} {vdd} {fold_off(pair1)} {vdd} {fold_off(pair1) + edge} 0
+ {fold_on(pair2)} 0 {fold_on(pair2) + edge} {vdd} {fold_off(pair2)} {vdd} {fold_off(pair2) + edge} 0
+ {fold_on(pair3)} 0 {fold_on(pair3) + edge} {vdd} {fold_off(pair3)} {vdd} {fold_off(pair3) + edge} 0)
Vconn conn 0 pwl(0 0
+ {fold_on(fold1)} 0 {fold_on(fold1) + edge} {vdd} {fold_off(fold1)} {vdd} {fold_off(fold1) + edge} 0
+ {fold_on(fold4)} 0 {fold_on(fold4) + edge} {vdd} {fold_off(fold4)} {vdd} {fold_off(fold4) + edge} 0
+ {fold_on(pair1+packet)} 0 {fold_on(pair1+packet) + edge} {vdd} {fold_off(pair1+packet)} {vdd} {fold_off(pair1+packet) + edge} 0
+ {fold_on(pair2+packet)} 0 {fold_on(pair2+packet) + edge} {vdd} {fold_off(pair2+packet)} {vdd} {fold_off(pair2+packet) + edge} 0
+ {fold_on(pair3+packet)} 0 {fold_on(pair3+packet) + edge} {vdd} {fold_off(pair3+packet)} {vdd} {fold_off(pair3+packet) + edge} 0)
Vstp stp 0 pwl(0 0
+ {fold_on(fold1)} 0 {fold_on(fold1) + edge} {vdd} {step_off(fold1)} {vdd} {step_off(fold1) + edge} 0
+ {fold_on(fold2)} 0 {fold_on(fold2) + edge} {vdd} {step_off(fold2)} {vdd} {step_off(fold2) + edge} 0
+ {fold_on(fold3)} 0 {fold_on(fold3) + edge} {vdd} {step_off(fold3)} {vdd} {step_off(fold3) + edge} 0
+ {fold_on(fold4)} 0 {fold_on(fold4) + edge} {vdd} {step_off(fold4)} {vdd} {step_off(fold4) + edge} 0
+ {fold_on(pair1)} 0 {fold_on(pair1) + edge} {vdd} {step_off(pair1)} {vdd} {step_off(pair1) + edge} 0
+ {fold_on(pair1+packet)} 0 {fold_on(pair1+packet) + edge} {vdd} {step_off(pair1+packet)} {vdd} {step_off(pair1+packet) + edge} 0
+ {fold_on(pair2)} 0 {fold_on(pair2) + edge} {vdd} {step_off(pair2)} {vdd} {step_off(pair2) + edge} 0
+ {fold_on(pair2+packet)} 0 {fold_on(pair2+packet) + edge} {vdd} {step_off(pair2+packet)} {vdd} {step_off(pair2+packet) + edge} 0
+ {fold_on(pair3)} 0 {fold_on(pair3) + edge} {vdd} {step_off(pair3)} {vdd} {step_off(pair3) + edge} 0
+ {fold_on(pair3+packet)} 0 {fold_on(pair3+packet) + edge} {vdd} {step_off(pair3+packet)} {vdd} {step_off(pair3+packet) + edge} 0)
Vrst rst 0 pwl(0 {vdd}
+ {fold1} {vdd} {fold1 + edge} 0 {step_off(fold1)} 0 {step_off(fold1) + edge} {vdd}
+ {fold2} {vdd} {fold2 + edge} 0 {step_off(fold2)} 0 {step_off(fold2) + edge} {vdd}
+ {fold3} {vdd} {fold3 + edge} 0 {step_off(fold3)} 0 {step_off(fold3) + edge} {vdd}
+ {fold4} {vdd} {fold4 + edge} 0 {step_off(fold4)} 0 {step_off(fold4) + edge} {vdd}
+ {pair1} {vdd} {pair1 + edge} 0 {step_off(pair1)} 0 {step_off(pair1) + edge} {vdd}
+ {pair1+packet} {vdd} {pair1+packet + edge} 0 {step_off(pair1+packet)} 0 {step_off(pair1+packet) + edge} {vdd}
+ {pair2} {vdd} {pair2 + edge} 0 {step_off(pair2)} 0 {step_off(pair2) + edge} {vdd}
+ {pair2+packet} {vdd} {pair2+packet + edge} 0 {step_off(pair2+packet)} 0 {step_off(pair2+packet) + edge} {vdd}
+ {pair3} {vdd} {pair3 + edge} 0 {step_off(pair3)} 0 {step_off(pair3) + edge} {vdd}
+ {pair3+packet} {vdd} {pair3+packet + edge} 0 {step_off(pair3+packet)} 0 {step_off(pair3+packet) + edge} {vdd})

* Range 2 and range 8
Xg2 input2_p input2_n g2_vinp g2_vinn g2_outp g2_outn az_hold az_hold az conp conn stp rst range2
+ g2_cmp_up g2_cmp_down vdda vddd channel_core
Xg8 input8_p input8_n g8_vinp g8_vinn g8_outp g8_outn az_hold az_hold az conp conn stp rst range8
+ g8_cmp_up g8_cmp_down vdda vddd channel_core

* Set the tolerances
* The summing nodes float between autozeros, and at the default reltol single
* samples lost up to 0.4 % of a fold step to integration error. 1e-4 holds them
* within about 0.003 % of a step of the 1e-5 that the bench used to set. A
* looser chgtol halved the run but moved the d of single mismatch samples by up
* to 0.01 % of a step.
.options reltol=1e-4

* Solve with KLU, which is faster on the extracted core
.options klu

.control
set num_threads=1
save v(g2_outp) v(g2_outn) v(g8_outp) v(g8_outn)
+ v(g2_cmp_up) v(g2_cmp_down) v(g8_cmp_up) v(g8_cmp_down)
+ v(xg2.xchannel.sump) v(xg2.xchannel.sumn) v(xg8.xchannel.sump) v(xg8.xchannel.sumn)

* Allow 20 ns steps between the edges
* The print step alone would cap every step at 1 ns. Every edge and trip sets its
* own steps, and the settling between them needs none shorter.
tran 1n 10.12u 0 20n
let logic_half = @vddd[dc] / 2

* Read each range
let kick_mv = 0
foreach g 2 8
  if $g = 2
    let out = v(g2_outp) - v(g2_outn)
    let residue = v(xg2.xchannel.sump) - v(xg2.xchannel.sumn)
    let up_decision = v(g2_cmp_up)
    let down_decision = v(g2_cmp_down)
  else
    let out = v(g8_outp) - v(g8_outn)
    let residue = v(xg8.xchannel.sump) - v(xg8.xchannel.sumn)
    let up_decision = v(g8_cmp_up)
    let down_decision = v(g8_cmp_down)
  end

  * Offset at rest after az opens, at zero input
  * The summing-node residue Vres shifts every fold by the same charge, so it
  * sets the up/down match, about 0.11 % of step for each mV.
  meas tran rest avg out from=3.12u to=3.18u
  meas tran rest_residue avg residue from=3.12u to=3.18u
  let residue_uv = 1e6 * rest_residue
  echo "residue_g{$g}_uv = $&residue_uv"

  * Output around each measured fold and before and after the pairs
  meas tran before_up avg out from=3.88u to=3.975u
  meas tran after_up avg out from=4.68u to=4.775u
  meas tran before_down avg out from=5.48u to=5.575u
  meas tran after_down avg out from=6.28u to=6.375u
  meas tran after_pairs avg out from=9.02u to=9.115u

  * Outward moves during every fold
  meas tran start_prime_down find out at=3.2u
  meas tran trough_prime_down min out from=3.2u to=3.4u
  meas tran start_up find out at=4u
  meas tran peak_up max out from=4u to=4.2u
  meas tran start_prime_up find out at=4.8u
  meas tran peak_prime_up max out from=4.8u to=5u
  meas tran start_down find out at=5.6u
  meas tran trough_down min out from=5.6u to=5.8u

  * Trip levels of both comparators on the ramps
  meas tran up_trip when up_decision=$&logic_half rise=1 from=9.17u to=9.62u
  meas tran down_trip when down_decision=$&logic_half rise=1 from=9.67u to=10.12u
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
  echo "vos_g{$g}_mv = $&vos"

  * Compare the steps
  * The differential charge that a fold injects, taken from half the up/down
  * difference on the 300 fF feedback capacitor, is printed in aC.
  let up = 1000 * (before_up - after_up)
  let down = 1000 * (after_down - before_down)
  let step = (up + down) / 2
  let match = 100 * (up - down) / step
  let injection = (up - down) / 2 * 300
  echo "step_up_g{$g}_mv = $&up"
  echo "step_down_g{$g}_mv = $&down"
  echo "step_g{$g}_mv = $&step"
  echo "injection_g{$g}_ac = $&injection"

  * Place the trip levels against the step
  let backlash = threshold_mean_mv - step
  let trip_difference = threshold_up_mv - threshold_down_mv
  echo "backlash_g{$g}_mv = $&backlash"
  echo "trip_difference_g{$g}_mv = $&trip_difference"

  * Compare the pairs' d with the folds' d
  * The three pairs move the output by minus the sum of their d. The input's moves
  * between them add up to zero, so the output read at the same input before and
  * after them gives their mean d with no gain error in it.
  let pair_d = 1000 * (after_down - after_pairs) / 3
  let pair_match = 100 * pair_d / step
  let cal_error = 100 * (pair_d - (up - down)) / step
  echo "pair_match_g{$g}_pct = $&pair_match"
  echo "cal_error_g{$g}_pct = $&cal_error"

  * Time each fold from its connect edge to 1 - 1/e and to 1 - 1/e^3 of its step
  let up_settled = before_up - (1 - exp(-1)) * (before_up - after_up)
  let down_settled = before_down + (1 - exp(-1)) * (after_down - before_down)
  meas tran up_crossing when out=$&up_settled fall=1 from=4u
  meas tran down_crossing when out=$&down_settled rise=1 from=5.6u
  let tau = 1e9 * (up_crossing - 4.0005e-6 + down_crossing - 5.6005e-6) / 2
  echo "tau_g{$g}_ns = $&tau"
  let up_tail_level = before_up - (1 - exp(-3)) * (before_up - after_up)
  let down_tail_level = before_down + (1 - exp(-3)) * (after_down - before_down)
  meas tran up_tail when out=$&up_tail_level fall=1 from=4u
  meas tran down_tail when out=$&down_tail_level rise=1 from=5.6u
  let tail = 1e9 * (up_tail - 4.0005e-6 + down_tail - 5.6005e-6) / 2
  echo "tail_g{$g}_ns = $&tail"

  * Keep the largest outward move
  let kick_prime_down = 1000 * (start_prime_down - trough_prime_down)
  let kick_up = 1000 * (peak_up - start_up)
  let kick_prime_up = 1000 * (peak_prime_up - start_prime_up)
  let kick_down = 1000 * (start_down - trough_down)
  if kick_prime_down > kick_mv
    let kick_mv = kick_prime_down
  end
  if kick_prime_up > kick_mv
    let kick_mv = kick_prime_up
  end
  if kick_up > kick_mv
    let kick_mv = kick_up
  end
  if kick_down > kick_mv
    let kick_mv = kick_down
  end

  * Fail a fold that moves the output the wrong way or by less than half a step
  if (up < 150) | (down < 150)
    echo "range $g: a fold moved the output by less than half a step or the wrong way, so match_g{$g}_pct is failed at 100"
    let match = 100
  end
  echo "match_g{$g}_pct = $&match"
end
echo "kick_mv = $&kick_mv"
.endc

.end
