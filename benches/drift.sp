Colfold drift bench: offset, trip levels and d over the longest calibration and the record in both ranges

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice
.include $ROOT/ip/colfold_channel.spice
.include $ROOT/benches/channel_core.spice

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* Interval
* The longest calibration walks 2^16 pairs of 26 clocks, 34.079 ms, from the
* moment az opens. The re-centre follows, and then the 3.2 ms record. The OTA's
* hold spans all of it, and the comparators store again at the re-centre.
.param clock = 20n
.param edge = 1n
.param calibration = {65536 * 26 * clock}
.param record = 3200u
.param recentre = {3.02u + calibration}
.param record_start = {recentre + 51 * clock}
.param record_end = {record_start + record}

* Inputs at vsensor/2 common mode
* A probe 0.98 us after az opens at the start of the record, and the same probe
* at its end, each step the output to +0.15 V and ramp it at 0.6 V/us to +0.45 V,
* do the same below zero and return to zero, so that each comparator's trip level
* is read as in the packet bench. The input rests at zero in between, with every
* switch control static.
.param vin_cm = {vsensor/2}
.param start2 = 0.0375
.param start8 = 0.009375
.param probe1 = {record_start + 0.98u}
.param probe2 = {record_end + 0.98u}
Vin2_p input2_p 0 pwl(0 {vin_cm} {probe1} {vin_cm} {probe1+1n} {vin_cm+start2} {probe1+0.5u} {vin_cm+3*start2}
+ {probe1+0.501u} {vin_cm-start2} {probe1+1u} {vin_cm-3*start2} {probe1+1.001u} {vin_cm}
+ {probe2} {vin_cm} {probe2+1n} {vin_cm+start2} {probe2+0.5u} {vin_cm+3*start2}
+ {probe2+0.501u} {vin_cm-start2} {probe2+1u} {vin_cm-3*start2} {probe2+1.001u} {vin_cm})
Vin2_n input2_n 0 pwl(0 {vin_cm} {probe1} {vin_cm} {probe1+1n} {vin_cm-start2} {probe1+0.5u} {vin_cm-3*start2}
+ {probe1+0.501u} {vin_cm+start2} {probe1+1u} {vin_cm+3*start2} {probe1+1.001u} {vin_cm}
+ {probe2} {vin_cm} {probe2+1n} {vin_cm-start2} {probe2+0.5u} {vin_cm-3*start2}
+ {probe2+0.501u} {vin_cm+start2} {probe2+1u} {vin_cm+3*start2} {probe2+1.001u} {vin_cm})
Vin8_p input8_p 0 pwl(0 {vin_cm} {probe1} {vin_cm} {probe1+1n} {vin_cm+start8} {probe1+0.5u} {vin_cm+3*start8}
+ {probe1+0.501u} {vin_cm-start8} {probe1+1u} {vin_cm-3*start8} {probe1+1.001u} {vin_cm}
+ {probe2} {vin_cm} {probe2+1n} {vin_cm+start8} {probe2+0.5u} {vin_cm+3*start8}
+ {probe2+0.501u} {vin_cm-start8} {probe2+1u} {vin_cm-3*start8} {probe2+1.001u} {vin_cm})
Vin8_n input8_n 0 pwl(0 {vin_cm} {probe1} {vin_cm} {probe1+1n} {vin_cm-start8} {probe1+0.5u} {vin_cm-3*start8}
+ {probe1+0.501u} {vin_cm+start8} {probe1+1u} {vin_cm+3*start8} {probe1+1.001u} {vin_cm}
+ {probe2} {vin_cm} {probe2+1n} {vin_cm-start8} {probe2+0.5u} {vin_cm-3*start8}
+ {probe2+0.501u} {vin_cm+start8} {probe2+1u} {vin_cm+3*start8} {probe2+1.001u} {vin_cm})

* Ranges
Vrange2 range2 0 0
Vrange8 range8 0 {vdd}

* Phases on the 20 ns clock grid
* Autozero lasts 3 us from the operating point, the least that the README asks
* after a power-up. az_hold and cmp_hold open one clock before az, as the
* sequencer opens them. The packet stays in reset between packets. A pair, an up
* packet and a down packet on successive decisions as in the calibration walk,
* starts from the settled output 1.38 us after az opens and 2.2 us after the end
* probe. A down packet after the first pair leaves the output at +0.3 V, where a
* walk can end, for the calibration. The controls are static through the
* calibration and the record. The re-centre closes az and cmp_hold on one edge,
* opens cmp_hold 50 clocks later and az one clock after that.
.param connect = {7 * clock}
.param pair1 = 4.4u
.param lift = 5.5u
.param pair2 = {probe2 + 2.2u}
.func fold_on(t) {t + clock}
.func fold_off(t) {t + clock + connect}
.func step_off(t) {t + 2 * clock + connect}
.func up_packet(t) {t}
.func down_packet(t) {t + 13 * clock}
Vaz_hold az_hold 0 pwl(0 {vdd} 3u {vdd} {3u + edge} 0)
Vcmp_hold cmp_hold 0 pwl(0 {vdd} 3u {vdd} {3u + edge} 0 {recentre} 0 {recentre + edge} {vdd}
+ {recentre + 50 * clock} {vdd} {recentre + 50 * clock + edge} 0)
Vaz az 0 pwl(0 {vdd} 3.02u {vdd} {3.02u + edge} 0 {recentre} 0 {recentre + edge} {vdd}
+ {record_start} {vdd} {record_start + edge} 0)
Vconp conp 0 pwl(0 0
+ {fold_on(up_packet(pair1))} 0 {fold_on(up_packet(pair1)) + edge} {vdd}
+ {fold_off(up_packet(pair1))} {vdd} {fold_off(up_packet(pair1)) + edge} 0
+ {fold_on(up_packet(pair2))} 0 {fold_on(up_packet(pair2)) + edge} {vdd}
+ {fold_off(up_packet(pair2))} {vdd} {fold_off(up_packet(pair2)) + edge} 0)
Vconn conn 0 pwl(0 0
+ {fold_on(down_packet(pair1))} 0 {fold_on(down_packet(pair1)) + edge} {vdd}
+ {fold_off(down_packet(pair1))} {vdd} {fold_off(down_packet(pair1)) + edge} 0
+ {fold_on(lift)} 0 {fold_on(lift) + edge} {vdd} {fold_off(lift)} {vdd} {fold_off(lift) + edge} 0
+ {fold_on(down_packet(pair2))} 0 {fold_on(down_packet(pair2)) + edge} {vdd}
+ {fold_off(down_packet(pair2))} {vdd} {fold_off(down_packet(pair2)) + edge} 0)
Vstp stp 0 pwl(0 0
+ {fold_on(up_packet(pair1))} 0 {fold_on(up_packet(pair1)) + edge} {vdd}
+ {step_off(up_packet(pair1))} {vdd} {step_off(up_packet(pair1)) + edge} 0
+ {fold_on(down_packet(pair1))} 0 {fold_on(down_packet(pair1)) + edge} {vdd}
+ {step_off(down_packet(pair1))} {vdd} {step_off(down_packet(pair1)) + edge} 0
+ {fold_on(lift)} 0 {fold_on(lift) + edge} {vdd} {step_off(lift)} {vdd} {step_off(lift) + edge} 0
+ {fold_on(up_packet(pair2))} 0 {fold_on(up_packet(pair2)) + edge} {vdd}
+ {step_off(up_packet(pair2))} {vdd} {step_off(up_packet(pair2)) + edge} 0
+ {fold_on(down_packet(pair2))} 0 {fold_on(down_packet(pair2)) + edge} {vdd}
+ {step_off(down_packet(pair2))} {vdd} {step_off(down_packet(pair2)) + edge} 0)
Vrst rst 0 pwl(0 {vdd}
+ {up_packet(pair1)} {vdd} {up_packet(pair1) + edge} 0
+ {step_off(up_packet(pair1))} 0 {step_off(up_packet(pair1)) + edge} {vdd}
+ {down_packet(pair1)} {vdd} {down_packet(pair1) + edge} 0
+ {step_off(down_packet(pair1))} 0 {step_off(down_packet(pair1)) + edge} {vdd}
+ {lift} {vdd} {lift + edge} 0 {step_off(lift)} 0 {step_off(lift) + edge} {vdd}
+ {up_packet(pair2)} {vdd} {up_packet(pair2) + edge} 0
+ {step_off(up_packet(pair2))} 0 {step_off(up_packet(pair2)) + edge} {vdd}
+ {down_packet(pair2)} {vdd} {down_packet(pair2) + edge} 0
+ {step_off(down_packet(pair2))} 0 {step_off(down_packet(pair2)) + edge} {vdd})

* Range 2 and range 8
Xg2 input2_p input2_n g2_vinp g2_vinn g2_outp g2_outn az_hold cmp_hold az conp conn stp rst range2
+ g2_cmp_up g2_cmp_down vdda vddd channel_core
Xg8 input8_p input8_n g8_vinp g8_vinn g8_outp g8_outn az_hold cmp_hold az conp conn stp rst range8
+ g8_cmp_up g8_cmp_down vdda vddd channel_core

* Lower gmin below the junction leakage
* BSIM4 puts gmin across every source and drain junction. At the default 1e-12 S
* it carries about 1.8 pA into each stored node, as much as the real leakage of a
* switch and its dummy at 85 C and far more than at 27 C, so gmin and not the
* junctions would set the drift. At 1e-15 S it carries under 2 fA.
.option gmin=1e-15

* Start the operating point with gmin stepping
* The fixture starts it by source stepping, which found the matrix singular at
* this gmin. Dynamic gmin stepping ends at the lowered gmin and converges.
.options gminsteps=1

* Tighten reltol
* The stored nodes float for the whole run, as in the packet bench.
.options reltol=1e-5

.control
set num_threads=1
save v(g2_outp) v(g2_outn) v(g8_outp) v(g8_outn)
+ v(g2_cmp_up) v(g2_cmp_down) v(g8_cmp_up) v(g8_cmp_down)
+ v(xg2.xchannel.xmodulator.topa) v(xg2.xchannel.xmodulator.topb)
+ v(xg8.xchannel.xmodulator.topa) v(xg8.xchannel.xmodulator.topb)
tran 1n 37287.04u 0 20u
let logic_half = @vddd[dc] / 2

* Time the hold
* Each rest level is read 0.78 us after its az opens, so the OTA's hold spans
* the time between them.
let rest_start_time = 3.8e-6
let rest_end_time = 37283.54e-6
let idle_s = rest_end_time - rest_start_time
echo "idle_s = $&idle_s"

* Read each range
foreach g 2 8
  if $g = 2
    let out = v(g2_outp) - v(g2_outn)
    let up_decision = v(g2_cmp_up)
    let down_decision = v(g2_cmp_down)
    let topa = v(xg2.xchannel.xmodulator.topa)
    let topb = v(xg2.xchannel.xmodulator.topb)
  else
    let out = v(g8_outp) - v(g8_outn)
    let up_decision = v(g8_cmp_up)
    let down_decision = v(g8_cmp_down)
    let topa = v(xg8.xchannel.xmodulator.topa)
    let topb = v(xg8.xchannel.xmodulator.topb)
  end

  * Read the rest levels after az and at the end of the record
  meas tran rest_start find out at=3.8u
  meas tran rest_end find out at=37283.54u
  meas tran topa_start find topa at=3.8u
  meas tran topa_end find topa at=37283.54u
  meas tran topb_start find topb at=3.8u
  meas tran topb_end find topb at=37283.54u

  * Read the trip levels on both probes
  meas tran up_level_start find out when up_decision=$&logic_half rise=1 from=34083.79u to=34084.24u
  meas tran down_level_start find out when down_decision=$&logic_half rise=1 from=34084.29u to=34084.74u
  meas tran up_level_end find out when up_decision=$&logic_half rise=1 from=37283.79u to=37284.24u
  meas tran down_level_end find out when down_decision=$&logic_half rise=1 from=37284.29u to=37284.74u

  * Print the trip levels and their drifts over the record
  let trip_up_start = 1000 * up_level_start
  let trip_down_start = -1000 * down_level_start
  let trip_up = 1000 * up_level_end
  let trip_down = -1000 * down_level_end
  let trip_up_drift = trip_up - trip_up_start
  let trip_down_drift = trip_down - trip_down_start
  echo "trip_up_start_g{$g}_mv = $&trip_up_start"
  echo "trip_down_start_g{$g}_mv = $&trip_down_start"
  echo "trip_up_g{$g}_mv = $&trip_up"
  echo "trip_down_g{$g}_mv = $&trip_down"
  echo "trip_up_drift_g{$g}_mv = $&trip_up_drift"
  echo "trip_down_drift_g{$g}_mv = $&trip_down_drift"

  * Print the output drift over the whole interval, at the output and at the input
  let output_drift = 1000 * (rest_end - rest_start)
  let input_drift = output_drift / $g
  echo "output_drift_g{$g}_mv = $&output_drift"
  echo "input_drift_g{$g}_mv = $&input_drift"

  * Refer the drift of the window centre to the input
  * As in the packet bench, the offset is -rest/G + (T_up - T_dn)/(2 G). The rest
  * level drifts over the whole interval and the trip levels over the record.
  let offset_drift = -input_drift + (trip_up_drift - trip_down_drift) / (2 * $g)
  echo "offset_drift_g{$g}_mv = $&offset_drift"

  * Print the packet top-plate drift
  let topa_drift = 1000 * (topa_end - topa_start)
  let topb_drift = 1000 * (topb_end - topb_start)
  let top_difference_drift = topa_drift - topb_drift
  echo "topa_drift_g{$g}_mv = $&topa_drift"
  echo "topb_drift_g{$g}_mv = $&topb_drift"
  echo "top_difference_drift_g{$g}_mv = $&top_difference_drift"

  * Compare the pair's d at the start and at the end
  * Each pair moves the output by minus its d. Both start from a settled output
  * at zero input, so the drift of d is read in % of the 0.3 V step.
  meas tran before_start find out at=4.38u
  meas tran after_start find out at=5.44u
  meas tran before_end find out at=37285.92u
  meas tran after_end find out at=37286.98u
  let d_start = 1000 * (before_start - after_start)
  let d_end = 1000 * (before_end - after_end)
  let match_start = 100 * d_start / 300
  let match_drift = 100 * (d_end - d_start) / 300
  echo "match_start_g{$g}_pct = $&match_start"
  echo "match_drift_g{$g}_pct = $&match_drift"
end
.endc

.end
