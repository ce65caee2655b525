Colfold re-centre bench: offset and trip levels before and after a re-centre in both ranges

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
* 0.88 us after each az opens, the input steps the output to +0.15 V and ramps it
* at 0.6 V/us to +0.45 V, does the same below zero and returns to zero, so that
* both comparators' trip levels are read as in the packet bench. level() gives
* the input on each side for an output level. The input rests at its autozero
* level through the packets and the re-centre, as the calibration requires.
.param vin_cm = {vsensor/2}
.func level(output, gain) {output / (2 * gain)}
.func up_end(t) {t + 0.5u}
.func down_start(t) {t + 0.6u}
.func down_end(t) {t + 1.1u}
Vin2_p input2_p 0 pwl(0 {vin_cm}
+ {probe1} {vin_cm} {probe1 + 1n} {vin_cm+level(0.15, 2)} {up_end(probe1)} {vin_cm+level(0.45, 2)}
+ {up_end(probe1) + 1n} {vin_cm} {down_start(probe1)} {vin_cm} {down_start(probe1) + 1n} {vin_cm+level(-0.15, 2)}
+ {down_end(probe1)} {vin_cm+level(-0.45, 2)} {down_end(probe1) + 1n} {vin_cm}
+ {probe2} {vin_cm} {probe2 + 1n} {vin_cm+level(0.15, 2)} {up_end(probe2)} {vin_cm+level(0.45, 2)}
+ {up_end(probe2) + 1n} {vin_cm} {down_start(probe2)} {vin_cm} {down_start(probe2) + 1n} {vin_cm+level(-0.15, 2)}
+ {down_end(probe2)} {vin_cm+level(-0.45, 2)} {down_end(probe2) + 1n} {vin_cm})
Vin2_n input2_n 0 pwl(0 {vin_cm}
+ {probe1} {vin_cm} {probe1 + 1n} {vin_cm-level(0.15, 2)} {up_end(probe1)} {vin_cm-level(0.45, 2)}
+ {up_end(probe1) + 1n} {vin_cm} {down_start(probe1)} {vin_cm} {down_start(probe1) + 1n} {vin_cm-level(-0.15, 2)}
+ {down_end(probe1)} {vin_cm-level(-0.45, 2)} {down_end(probe1) + 1n} {vin_cm}
+ {probe2} {vin_cm} {probe2 + 1n} {vin_cm-level(0.15, 2)} {up_end(probe2)} {vin_cm-level(0.45, 2)}
+ {up_end(probe2) + 1n} {vin_cm} {down_start(probe2)} {vin_cm} {down_start(probe2) + 1n} {vin_cm-level(-0.15, 2)}
+ {down_end(probe2)} {vin_cm-level(-0.45, 2)} {down_end(probe2) + 1n} {vin_cm})
Vin8_p input8_p 0 pwl(0 {vin_cm}
+ {probe1} {vin_cm} {probe1 + 1n} {vin_cm+level(0.15, 8)} {up_end(probe1)} {vin_cm+level(0.45, 8)}
+ {up_end(probe1) + 1n} {vin_cm} {down_start(probe1)} {vin_cm} {down_start(probe1) + 1n} {vin_cm+level(-0.15, 8)}
+ {down_end(probe1)} {vin_cm+level(-0.45, 8)} {down_end(probe1) + 1n} {vin_cm}
+ {probe2} {vin_cm} {probe2 + 1n} {vin_cm+level(0.15, 8)} {up_end(probe2)} {vin_cm+level(0.45, 8)}
+ {up_end(probe2) + 1n} {vin_cm} {down_start(probe2)} {vin_cm} {down_start(probe2) + 1n} {vin_cm+level(-0.15, 8)}
+ {down_end(probe2)} {vin_cm+level(-0.45, 8)} {down_end(probe2) + 1n} {vin_cm})
Vin8_n input8_n 0 pwl(0 {vin_cm}
+ {probe1} {vin_cm} {probe1 + 1n} {vin_cm-level(0.15, 8)} {up_end(probe1)} {vin_cm-level(0.45, 8)}
+ {up_end(probe1) + 1n} {vin_cm} {down_start(probe1)} {vin_cm} {down_start(probe1) + 1n} {vin_cm-level(-0.15, 8)}
+ {down_end(probe1)} {vin_cm-level(-0.45, 8)} {down_end(probe1) + 1n} {vin_cm}
+ {probe2} {vin_cm} {probe2 + 1n} {vin_cm-level(0.15, 8)} {up_end(probe2)} {vin_cm-level(0.45, 8)}
+ {up_end(probe2) + 1n} {vin_cm} {down_start(probe2)} {vin_cm} {down_start(probe2) + 1n} {vin_cm-level(-0.15, 8)}
+ {down_end(probe2)} {vin_cm-level(-0.45, 8)} {down_end(probe2) + 1n} {vin_cm})

* Ranges
Vrange2 range2 0 0
Vrange8 range8 0 {vdd}

* Phases on the 20 ns clock grid, as the sequencer drives them
* The operating point is taken with autozero closed, and autozero lasts 3 us,
* the least that the README asks after a power-up. az_hold and cmp_hold open one
* clock before az. Each packet opens rst on its decision edge, connects and steps
* one clock later for seven clocks, isolates for one clock and then resets.
* After each probe a down packet lifts the output to +0.3 V, and a pair, an up
* packet and a down packet on successive decisions as in the calibration walk,
* leaves it there. The re-centre then closes az and cmp_hold on one edge with the
* packet in reset and az_hold low, opens cmp_hold 50 clocks later and az one
* clock after that, and the same probe and packets follow.
.param clock = 20n
.param edge = 1n
.param connect = {7 * clock}
.param release1 = 3.02u
.param recentre = 7.58u
.param release2 = {recentre + 51 * clock}
.param probe1 = {release1 + 0.88u}
.param probe2 = {release2 + 0.88u}
.param prime1 = {release1 + 2.68u}
.param prime2 = {release2 + 2.68u}
.func fold_on(t) {t + clock}
.func fold_off(t) {t + clock + connect}
.func step_off(t) {t + 2 * clock + connect}
.func up_packet(t) {t + 40 * clock}
.func down_packet(t) {t + 53 * clock}
Vaz_hold az_hold 0 pwl(0 {vdd} 3u {vdd} {3u + edge} 0)
Vcmp_hold cmp_hold 0 pwl(0 {vdd} 3u {vdd} {3u + edge} 0 {recentre} 0 {recentre + edge} {vdd}
+ {recentre + 50 * clock} {vdd} {recentre + 50 * clock + edge} 0)
Vaz az 0 pwl(0 {vdd} {release1} {vdd} {release1 + edge} 0 {recentre} 0 {recentre + edge} {vdd}
+ {release2} {vdd} {release2 + edge} 0)
Vconp conp 0 pwl(0 0
+ {fold_on(up_packet(prime1))} 0 {fold_on(up_packet(prime1)) + edge} {vdd}
+ {fold_off(up_packet(prime1))} {vdd} {fold_off(up_packet(prime1)) + edge} 0
+ {fold_on(up_packet(prime2))} 0 {fold_on(up_packet(prime2)) + edge} {vdd}
+ {fold_off(up_packet(prime2))} {vdd} {fold_off(up_packet(prime2)) + edge} 0)
Vconn conn 0 pwl(0 0
+ {fold_on(prime1)} 0 {fold_on(prime1) + edge} {vdd} {fold_off(prime1)} {vdd} {fold_off(prime1) + edge} 0
+ {fold_on(down_packet(prime1))} 0 {fold_on(down_packet(prime1)) + edge} {vdd}
+ {fold_off(down_packet(prime1))} {vdd} {fold_off(down_packet(prime1)) + edge} 0
+ {fold_on(prime2)} 0 {fold_on(prime2) + edge} {vdd} {fold_off(prime2)} {vdd} {fold_off(prime2) + edge} 0
+ {fold_on(down_packet(prime2))} 0 {fold_on(down_packet(prime2)) + edge} {vdd}
+ {fold_off(down_packet(prime2))} {vdd} {fold_off(down_packet(prime2)) + edge} 0)
Vstp stp 0 pwl(0 0
+ {fold_on(prime1)} 0 {fold_on(prime1) + edge} {vdd} {step_off(prime1)} {vdd} {step_off(prime1) + edge} 0
+ {fold_on(up_packet(prime1))} 0 {fold_on(up_packet(prime1)) + edge} {vdd}
+ {step_off(up_packet(prime1))} {vdd} {step_off(up_packet(prime1)) + edge} 0
+ {fold_on(down_packet(prime1))} 0 {fold_on(down_packet(prime1)) + edge} {vdd}
+ {step_off(down_packet(prime1))} {vdd} {step_off(down_packet(prime1)) + edge} 0
+ {fold_on(prime2)} 0 {fold_on(prime2) + edge} {vdd} {step_off(prime2)} {vdd} {step_off(prime2) + edge} 0
+ {fold_on(up_packet(prime2))} 0 {fold_on(up_packet(prime2)) + edge} {vdd}
+ {step_off(up_packet(prime2))} {vdd} {step_off(up_packet(prime2)) + edge} 0
+ {fold_on(down_packet(prime2))} 0 {fold_on(down_packet(prime2)) + edge} {vdd}
+ {step_off(down_packet(prime2))} {vdd} {step_off(down_packet(prime2)) + edge} 0)
Vrst rst 0 pwl(0 {vdd}
+ {prime1} {vdd} {prime1 + edge} 0 {step_off(prime1)} 0 {step_off(prime1) + edge} {vdd}
+ {up_packet(prime1)} {vdd} {up_packet(prime1) + edge} 0
+ {step_off(up_packet(prime1))} 0 {step_off(up_packet(prime1)) + edge} {vdd}
+ {down_packet(prime1)} {vdd} {down_packet(prime1) + edge} 0
+ {step_off(down_packet(prime1))} 0 {step_off(down_packet(prime1)) + edge} {vdd}
+ {prime2} {vdd} {prime2 + edge} 0 {step_off(prime2)} 0 {step_off(prime2) + edge} {vdd}
+ {up_packet(prime2)} {vdd} {up_packet(prime2) + edge} 0
+ {step_off(up_packet(prime2))} 0 {step_off(up_packet(prime2)) + edge} {vdd}
+ {down_packet(prime2)} {vdd} {down_packet(prime2) + edge} 0
+ {step_off(down_packet(prime2))} 0 {step_off(down_packet(prime2)) + edge} {vdd})

* Range 2 and range 8
Xg2 input2_p input2_n g2_vinp g2_vinn g2_outp g2_outn az_hold cmp_hold az conp conn stp rst range2
+ g2_cmp_up g2_cmp_down vdda vddd channel_core
Xg8 input8_p input8_n g8_vinp g8_vinn g8_outp g8_outn az_hold cmp_hold az conp conn stp rst range8
+ g8_cmp_up g8_cmp_down vdda vddd channel_core

* Set the tolerances
* reltol = 1e-4 read the packet bench's trip levels within 0.02 mV of 1e-5.
.options reltol=1e-4

* Solve with KLU, which is faster on the extracted core
.options klu

.control
set num_threads=1
save v(g2_outp) v(g2_outn) v(g8_outp) v(g8_outn)
+ v(g2_cmp_up) v(g2_cmp_down) v(g8_cmp_up) v(g8_cmp_down)
+ v(xg2.xchannel.sump) v(xg2.xchannel.sumn) v(xg8.xchannel.sump) v(xg8.xchannel.sumn)
tran 1n 13.14u 0 20n
let logic_half = @vddd[dc] / 2

* Read each range
let trip_change_mv = 0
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

  * Read the rest levels once settled
  * The packet bench reads its rest level 100 ns after az opens. The re-centre
  * opens az with the OTA's offset loop already open, which kicks the range-8
  * output by about 160 mV, so both rest levels here are read 0.78 us after az
  * opens, with the summing-node residue beside them.
  meas tran rest_before avg out from=3.8u to=3.86u
  meas tran rest_after avg out from=9.38u to=9.44u
  meas tran residue_before avg residue from=3.8u to=3.86u
  meas tran residue_after avg residue from=9.38u to=9.44u
  let residue_change = 1e6 * (residue_after - residue_before)
  echo "residue_change_g{$g}_uv = $&residue_change"

  * Read the trip levels on both probes
  meas tran up_before when up_decision=$&logic_half rise=1 from=3.95u to=4.4u
  meas tran down_before when down_decision=$&logic_half rise=1 from=4.55u to=5u
  meas tran up_after when up_decision=$&logic_half rise=1 from=9.53u to=9.98u
  meas tran down_after when down_decision=$&logic_half rise=1 from=10.13u to=10.58u
  meas tran trip_up_before find out at=$&up_before
  meas tran trip_down_before find out at=$&down_before
  meas tran trip_up_after find out at=$&up_after
  meas tran trip_down_after find out at=$&down_after

  * Refer the window centre to the input, as the packet bench does
  let trip_up_before_mv = 1000 * trip_up_before
  let trip_down_before_mv = -1000 * trip_down_before
  let trip_up_after_mv = 1000 * trip_up_after
  let trip_down_after_mv = -1000 * trip_down_after
  let vos_before = -1000 * rest_before / $g + (trip_up_before_mv - trip_down_before_mv) / (2 * $g)
  let vos_after = -1000 * rest_after / $g + (trip_up_after_mv - trip_down_after_mv) / (2 * $g)
  let offset_change = vos_after - vos_before
  echo "vos_before_g{$g}_mv = $&vos_before"
  echo "vos_after_g{$g}_mv = $&vos_after"
  echo "offset_change_g{$g}_mv = $&offset_change"

  * Print the trip level changes and keep the worst
  let trip_up_change = trip_up_after_mv - trip_up_before_mv
  let trip_down_change = trip_down_after_mv - trip_down_before_mv
  echo "trip_up_change_g{$g}_mv = $&trip_up_change"
  echo "trip_down_change_g{$g}_mv = $&trip_down_change"
  if abs(trip_up_change) > abs(trip_change_mv)
    let trip_change_mv = trip_up_change
  end
  if abs(trip_down_change) > abs(trip_change_mv)
    let trip_change_mv = trip_down_change
  end

  * Compare the pairs' d before and after the re-centre
  * Each pair moves the output by minus its d. The reads follow the same events
  * at the same delays on both sides, so their settling cancels in the change.
  meas tran before_pair1 avg out from=6.4u to=6.495u
  meas tran after_pair1 avg out from=7.46u to=7.555u
  meas tran before_pair2 avg out from=11.98u to=12.075u
  meas tran after_pair2 avg out from=13.04u to=13.135u
  let step = 1000 * (before_pair1 - rest_before)
  let d_change = 100 * (before_pair2 - after_pair2 - before_pair1 + after_pair1) * 1000 / step
  echo "d_change_g{$g}_pct = $&d_change"
end
echo "trip_change_mv = $&trip_change_mv"
.endc

.end
