Colfold drift bench: offset and trip levels after a 3.2 ms idle in both ranges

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
* A probe 1 us after az opens and the same probe 3.2 ms later each step the output
* to +0.15 V and ramp it at 0.6 V/us to +0.45 V, do the same below zero and return
* to zero, so that each comparator's trip level is read as in the packet bench.
* The input rests at zero in between, with every switch control static.
.param vin_cm = {vsensor/2}
.param start2 = 0.0375
.param start8 = 0.009375
.param idle = 3200u
Vin2_p input2_p 0 pwl(0 {vin_cm} 2u {vin_cm} 2.001u {vin_cm+start2} 2.5u {vin_cm+3*start2}
+ 2.501u {vin_cm-start2} 3u {vin_cm-3*start2} 3.001u {vin_cm}
+ {idle+2u} {vin_cm} {idle+2.001u} {vin_cm+start2} {idle+2.5u} {vin_cm+3*start2}
+ {idle+2.501u} {vin_cm-start2} {idle+3u} {vin_cm-3*start2} {idle+3.001u} {vin_cm})
Vin2_n input2_n 0 pwl(0 {vin_cm} 2u {vin_cm} 2.001u {vin_cm-start2} 2.5u {vin_cm-3*start2}
+ 2.501u {vin_cm+start2} 3u {vin_cm+3*start2} 3.001u {vin_cm}
+ {idle+2u} {vin_cm} {idle+2.001u} {vin_cm-start2} {idle+2.5u} {vin_cm-3*start2}
+ {idle+2.501u} {vin_cm+start2} {idle+3u} {vin_cm+3*start2} {idle+3.001u} {vin_cm})
Vin8_p input8_p 0 pwl(0 {vin_cm} 2u {vin_cm} 2.001u {vin_cm+start8} 2.5u {vin_cm+3*start8}
+ 2.501u {vin_cm-start8} 3u {vin_cm-3*start8} 3.001u {vin_cm}
+ {idle+2u} {vin_cm} {idle+2.001u} {vin_cm+start8} {idle+2.5u} {vin_cm+3*start8}
+ {idle+2.501u} {vin_cm-start8} {idle+3u} {vin_cm-3*start8} {idle+3.001u} {vin_cm})
Vin8_n input8_n 0 pwl(0 {vin_cm} 2u {vin_cm} 2.001u {vin_cm-start8} 2.5u {vin_cm-3*start8}
+ 2.501u {vin_cm+start8} 3u {vin_cm+3*start8} 3.001u {vin_cm}
+ {idle+2u} {vin_cm} {idle+2.001u} {vin_cm-start8} {idle+2.5u} {vin_cm-3*start8}
+ {idle+2.501u} {vin_cm+start8} {idle+3u} {vin_cm+3*start8} {idle+3.001u} {vin_cm})

* Ranges
Vrange2 range2 0 0
Vrange8 range8 0 {vdd}

* Autozero, then static controls
* az_hold opens one clock before az, as the sequencer opens them. The packet stays
* in reset, as between folds.
Vaz_hold az_hold 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vaz az 0 pwl(0 {vdd} 1.02u {vdd} 1.021u 0)
Vrst rst 0 {vdd}
Vconp conp 0 0
Vconn conn 0 0
Vstp stp 0 0

* Range 2 and range 8
Xg2 input2_p input2_n g2_vinp g2_vinn g2_outp g2_outn az_hold az_hold az conp conn stp rst range2
+ g2_cmp_up g2_cmp_down vdda vddd channel_core
Xg8 input8_p input8_n g8_vinp g8_vinn g8_outp g8_outn az_hold az_hold az conp conn stp rst range8
+ g8_cmp_up g8_cmp_down vdda vddd channel_core

* Place time points through each probe
* The idle runs in steps of up to 2 us. A pulse train on a resistor gives ngspice a
* breakpoint every nanosecond through each probe, so that the comparator edges
* are resolved as in the packet bench wherever the trip levels have moved.
Vprobe_start probe_start 0 pulse(0 1 2u 1n 1n 1n 4n 250)
Rprobe_start probe_start 0 1k
Vprobe_end probe_end 0 pulse(0 1 {idle+2u} 1n 1n 1n 4n 250)
Rprobe_end probe_end 0 1k

* Hold the CMFB sense node for the operating point
* res_xhigh_po admits a false DC solution with the sense node far off, which a
* nodeset does not always prevent. .ic frees the node at t = 0, before az opens.
.ic v(xg2.xchannel.xcmfb.sense)=0.5 v(xg8.xchannel.xcmfb.sense)=0.5

* Lower gmin below the junction leakage
* BSIM4 puts gmin across every source and drain junction. At the default 1e-12 S
* it carries about 1.8 pA into each stored node, as much as the real leakage of a
* switch and its dummy at 85 C and far more than at 27 C, so gmin and not the
* junctions would set the drift. At 1e-15 S it carries under 2 fA.
.option gmin=1e-15

* Tighten reltol
* The stored nodes float for the whole run, as in the packet bench.
.options reltol=1e-5

.control
set num_threads=1
save v(g2_outp) v(g2_outn) v(g8_outp) v(g8_outn) v(vddd)
+ v(g2_cmp_up) v(g2_cmp_down) v(g8_cmp_up) v(g8_cmp_down)
+ v(xg2.xchannel.xmodulator.topa) v(xg2.xchannel.xmodulator.topb)
+ v(xg8.xchannel.xmodulator.topa) v(xg8.xchannel.xmodulator.topb)
tran 2u 3203.1u
meas tran logic_high find v(vddd) at=0.5u
let logic_half = logic_high / 2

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

  * Read the rest levels after az and after the idle
  * Range 8 settles with a time constant near 65 ns after az opens, so the first
  * read waits 0.8 us, and a mismatch sample left 4 mV of the release at 130 ns.
  meas tran rest_start find out at=1.8u
  meas tran rest_end find out at=3201.8u
  meas tran topa_start find topa at=1.8u
  meas tran topa_end find topa at=3201.8u
  meas tran topb_start find topb at=1.8u
  meas tran topb_end find topb at=3201.8u

  * Read the trip levels on both probes
  meas tran up_level_start find out when up_decision=$&logic_half rise=1 from=2.01u to=2.5u
  meas tran down_level_start find out when down_decision=$&logic_half rise=1 from=2.51u to=3u
  meas tran up_level_end find out when up_decision=$&logic_half rise=1 from=3202.01u to=3202.5u
  meas tran down_level_end find out when down_decision=$&logic_half rise=1 from=3202.51u to=3203u

  * Print the trip levels and their drifts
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

  * Print the output drift, at the output and at the input
  let output_drift = 1000 * (rest_end - rest_start)
  let input_drift = output_drift / $g
  echo "output_drift_g{$g}_mv = $&output_drift"
  echo "input_drift_g{$g}_mv = $&input_drift"

  * Refer the drift of the window centre to the input
  * As in the packet bench, the offset is -rest/G + (T_up - T_dn)/(2 G).
  let offset_drift = -input_drift + (trip_up_drift - trip_down_drift) / (2 * $g)
  echo "offset_drift_g{$g}_mv = $&offset_drift"

  * Print the packet top-plate drift
  let topa_drift = 1000 * (topa_end - topa_start)
  let topb_drift = 1000 * (topb_end - topb_start)
  let top_difference_drift = topa_drift - topb_drift
  echo "topa_drift_g{$g}_mv = $&topa_drift"
  echo "topb_drift_g{$g}_mv = $&topb_drift"
  echo "top_difference_drift_g{$g}_mv = $&top_difference_drift"
end
.endc

.end
