Colfold noise estimate: input-referred noise in 20 kHz in both ranges

* ngspice has no periodic noise analysis, so this is an estimate. The channel is
* linearised after autozero, once between folds and once with the packet connected
* and stepped, and .noise integrates the input-referred density from 312.5 Hz to
* 20 kHz. 312.5 Hz is the first bin of the 16-period record (3.2 ms). Slower noise
* falls into the DC bin of one autozero's record, which the SNDR figure excludes.
*
* Sampled noise is not simulated. Estimated by hand at 300 K (kT = 4.14e-21 J):
* - Each OTA hold capacitor (200 fF) keeps sqrt(kT/C) = 0.14 mV when az_hold
*   opens, 0.20 mV differential. With gm_aux close to gm_main that is 0.20 mV rms
*   at the input, a new offset at each autozero, constant over the record.
* - The summing nodes keep sqrt(kT/C) on about 1.0 pF (range 2) and 2.8 pF
*   (range 8) when az opens, 0.09 and 0.05 mV differential. Referred to the
*   input by Csum/Cin that is 0.15 mV (range 2) and 0.06 mV (range 8) rms, again
*   an offset for the record.
* - Each packet top plate keeps sqrt(kT/C) = 0.29 mV on its 50 fF when rst
*   opens, and the next fold delivers that charge. Each fold then moves the output
*   by 0.29 mV / 6 per plate, 0.07 mV rms differential, which no count records.
*   The fold levels walk by sqrt(N) x 34 uV at the input in range 2 (8.5 uV in
*   range 8) after N folds, about 1.3 mV after the 1536 folds of a record in
*   range 2. The bottom plates' own sampled noise adds about as much again.
*
* The comparators read the output at every crossing, so noise above the band
* moves the fold levels too. Between folds each range also integrates its
* output noise in the band and from 312.5 Hz to 1 GHz, where the closed loop has
* long rolled off. The model sizes its noise spectrum from the two.

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice
.include $ROOT/ip/colfold_channel.spice
.include $ROOT/benches/channel_core.spice

* Thermal noise of a res_xhigh_po body
* The kit draws the body as a resistor whose value depends on its own voltage, and
* ngspice makes such a resistor noiseless (a 1 MOhm body gave 0.9 nV/rtHz, from its
* heads alone, against 64 nV/rtHz for a plain divider). A plain resistor of the
* body's value adds 4kT/R across it, and a noiseless negative one cancels its
* conductance, so the operating point and transfer stay the kit's.
.subckt poly_noise a b w=1 l=1
.param rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(w-0.056+2*sw_polycd-0.0672*max(0.69-w,0))}
rnoisy a b {rbody}
rcancel a b {-rbody} noisy=0
.ends poly_noise

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* Balanced differential inputs at vsensor/2 common mode
Vinput_cm input_cm 0 {vsensor/2}
Vdiff2 diff2 0 dc 0 ac 1
Einput2_p input2_p input_cm diff2 0 0.5
Einput2_n input2_n input_cm diff2 0 -0.5
Vdiff8 diff8 0 dc 0 ac 1
Einput8_p input8_p input_cm diff8 0 0.5
Einput8_n input8_n input_cm diff8 0 -0.5

* Ranges
Vrange2 range2 0 0
Vrange8 range8 0 {vdd}

* Static controls, in autozero for the first operating point
Vaz_hold az_hold 0 {vdd}
Vaz az 0 {vdd}
Vrst rst 0 {vdd}
Vconp conp 0 0
Vconn conn 0 0
Vstp stp 0 0

* Range 2 and range 8
Xg2 input2_p input2_n g2_vinp g2_vinn g2_outp g2_outn az_hold az_hold az conp conn stp rst range2
+ g2_cmp_up g2_cmp_down vdda vddd channel_core
Xg8 input8_p input8_n g8_vinp g8_vinn g8_outp g8_outn az_hold az_hold az conp conn stp rst range8
+ g8_cmp_up g8_cmp_down vdda vddd channel_core

* Poly resistor noise, range 2
Xg2_ota_rcb xg2.xchannel.xota.cascb xg2.xchannel.xota.cascd poly_noise w=0.69 l=150
Xg2_ota_rz1 xg2.xchannel.xota.o1p xg2.xchannel.xota.zp poly_noise w=0.69 l=3
Xg2_ota_rz2 xg2.xchannel.xota.o1n xg2.xchannel.xota.zn poly_noise w=0.69 l=3
Xg2_cmfb_rdeg xg2.xchannel.xcmfb.tailp xg2.xchannel.xcmfb.tailn poly_noise w=0.69 l=20
Xg2_cmfb_rs1 g2_outp xg2.xchannel.xcmfb.sense poly_noise w=0.69 l=315
Xg2_cmfb_rs2 g2_outn xg2.xchannel.xcmfb.sense poly_noise w=0.69 l=315
Xg2_cmfb_rcb xg2.xchannel.xcmfb.cascb xg2.xchannel.xcmfb.cascd poly_noise w=0.69 l=150
Xg2_soft_a xg2.xchannel.xmodulator.drva xg2.xchannel.xmodulator.mida poly_noise w=0.35 l=3.4
Xg2_slow_a xg2.xchannel.xmodulator.mida xg2.xchannel.xmodulator.bota poly_noise w=0.35 l=20.4
Xg2_soft_b xg2.xchannel.xmodulator.drvb xg2.xchannel.xmodulator.midb poly_noise w=0.35 l=3.4
Xg2_slow_b xg2.xchannel.xmodulator.midb xg2.xchannel.xmodulator.botb poly_noise w=0.35 l=20.4

* Poly resistor noise, range 8
Xg8_ota_rcb xg8.xchannel.xota.cascb xg8.xchannel.xota.cascd poly_noise w=0.69 l=150
Xg8_ota_rz1 xg8.xchannel.xota.o1p xg8.xchannel.xota.zp poly_noise w=0.69 l=3
Xg8_ota_rz2 xg8.xchannel.xota.o1n xg8.xchannel.xota.zn poly_noise w=0.69 l=3
Xg8_cmfb_rdeg xg8.xchannel.xcmfb.tailp xg8.xchannel.xcmfb.tailn poly_noise w=0.69 l=20
Xg8_cmfb_rs1 g8_outp xg8.xchannel.xcmfb.sense poly_noise w=0.69 l=315
Xg8_cmfb_rs2 g8_outn xg8.xchannel.xcmfb.sense poly_noise w=0.69 l=315
Xg8_cmfb_rcb xg8.xchannel.xcmfb.cascb xg8.xchannel.xcmfb.cascd poly_noise w=0.69 l=150
Xg8_soft_a xg8.xchannel.xmodulator.drva xg8.xchannel.xmodulator.mida poly_noise w=0.35 l=3.4
Xg8_slow_a xg8.xchannel.xmodulator.mida xg8.xchannel.xmodulator.bota poly_noise w=0.35 l=20.4
Xg8_soft_b xg8.xchannel.xmodulator.drvb xg8.xchannel.xmodulator.midb poly_noise w=0.35 l=3.4
Xg8_slow_b xg8.xchannel.xmodulator.midb xg8.xchannel.xmodulator.botb poly_noise w=0.35 l=20.4

* Noiseless DC paths for the floating nodes
* After autozero the summing nodes, packet top plates, hold capacitors and
* comparator gates float, so without a path the operating point fails and ngspice
* falls back to a transient one. 1 GOhm to each node's level puts every pole below
* 1 Hz, and noisy=0 keeps their noise out of the band. The hold nodes go to
* sources that the control section sets to the autozero levels. The comparator
* gates go to the nodes that their switches join in autozero.
Vhold2_p hold2_p 0 0.6
Vhold2_n hold2_n 0 0.6
Vhold8_p hold8_p 0 0.6
Vhold8_n hold8_n 0 0.6
Rg2_hold_p xg2.xchannel.xota.azp hold2_p 1G noisy=0
Rg2_hold_n xg2.xchannel.xota.azn hold2_n 1G noisy=0
Rg8_hold_p xg8.xchannel.xota.azp hold8_p 1G noisy=0
Rg8_hold_n xg8.xchannel.xota.azn hold8_n 1G noisy=0
Rg2_sum_p xg2.xchannel.sump xg2.vcm 1G noisy=0
Rg2_sum_n xg2.xchannel.sumn xg2.vcm 1G noisy=0
Rg8_sum_p xg8.xchannel.sump xg8.vcm 1G noisy=0
Rg8_sum_n xg8.xchannel.sumn xg8.vcm 1G noisy=0
Rg2_top_a xg2.xchannel.xmodulator.topa xg2.vcm 1G noisy=0
Rg2_top_b xg2.xchannel.xmodulator.topb xg2.vcm 1G noisy=0
Rg8_top_a xg8.xchannel.xmodulator.topa xg8.vcm 1G noisy=0
Rg8_top_b xg8.xchannel.xmodulator.topb xg8.vcm 1G noisy=0
Rg2_up_a xg2.xchannel.xup.gate_a xg2.xchannel.xup.x 1G noisy=0
Rg2_up_b xg2.xchannel.xup.gate_b xg2.xchannel.xup.d 1G noisy=0
Rg2_dn_a xg2.xchannel.xdn.gate_a xg2.xchannel.xdn.x 1G noisy=0
Rg2_dn_b xg2.xchannel.xdn.gate_b xg2.xchannel.xdn.d 1G noisy=0
Rg8_up_a xg8.xchannel.xup.gate_a xg8.xchannel.xup.x 1G noisy=0
Rg8_up_b xg8.xchannel.xup.gate_b xg8.xchannel.xup.d 1G noisy=0
Rg8_dn_a xg8.xchannel.xdn.gate_a xg8.xchannel.xdn.x 1G noisy=0
Rg8_dn_b xg8.xchannel.xdn.gate_b xg8.xchannel.xdn.d 1G noisy=0
.nodeset v(g2_outp)=0.5 v(g2_outn)=0.5 v(g8_outp)=0.5 v(g8_outn)=0.5
+ v(xg2.xchannel.xcmfb.sense)=0.5 v(xg8.xchannel.xcmfb.sense)=0.5
+ v(xg2.xchannel.sump)=0.5 v(xg2.xchannel.sumn)=0.5 v(xg8.xchannel.sump)=0.5 v(xg8.xchannel.sumn)=0.5
+ v(xg2.xchannel.xmodulator.topa)=0.5 v(xg2.xchannel.xmodulator.topb)=0.5
+ v(xg8.xchannel.xmodulator.topa)=0.5 v(xg8.xchannel.xmodulator.topb)=0.5

* Allow more DC iterations, as in the stability bench
.option itl1=1000

* Solve with Sparse 1.3
* KLU breaks .noise.
.option sparse

.control
set num_threads=1

* Sources change through alter, never reset, so that every operating point starts
* from the last converged one.
let supply = @vddd[dc]

* Settle autozero and keep the stored levels
op
foreach range 2 8
  let level = v(xg{$range}.xchannel.xota.azp)
  alter vhold{$range}_p dc = $&level
  let level = v(xg{$range}.xchannel.xota.azn)
  alter vhold{$range}_n dc = $&level
end

* Open autozero
alter vaz_hold dc = 0
alter vaz dc = 0
alter vrst dc = 0

* Integrate the noise between folds and with the packet connected
set operating_ok_value = 1
set worst_g2_value = 0
set worst_g8_value = 0
foreach connected 0 1
  set state = idle
  if $connected = 1
    set state = connected
    alter vconp dc = $&supply
    alter vstp dc = $&supply
  end

  * Check the operating point
  * The sense resistors can settle at a false point, so no figure is printed
  * unless the outputs and the sense nodes lie inside 0.2 to 0.8 V.
  op
  foreach level g2_outp g2_outn g8_outp g8_outn xg2.xchannel.xcmfb.sense xg8.xchannel.xcmfb.sense
    if v($level) lt 0.2
      set operating_ok_value = 0
    end
    if v($level) gt 0.8
      set operating_ok_value = 0
    end
  end

  * Integrate each range from 312.5 Hz to 20 kHz, and between folds to 1 GHz
  noise v(g2_outp, g2_outn) vdiff2 dec 20 312.5 20k
  let microvolts = 1e6 * inoise_total
  echo "noise_{$state}_g2_uv = $&microvolts"
  if $&microvolts > $worst_g2_value
    set worst_g2_value = "$&microvolts"
  end
  if $connected = 0
    if $operating_ok_value > 0
      let microvolts = 1e6 * onoise_total
      echo "noise_output_band_g2_uv = $&microvolts"
      noise v(g2_outp, g2_outn) vdiff2 dec 10 312.5 1g
      let microvolts = 1e6 * onoise_total
      echo "noise_output_wide_g2_uv = $&microvolts"
    end
  end
  noise v(g8_outp, g8_outn) vdiff8 dec 20 312.5 20k
  let microvolts = 1e6 * inoise_total
  echo "noise_{$state}_g8_uv = $&microvolts"
  if $&microvolts > $worst_g8_value
    set worst_g8_value = "$&microvolts"
  end
  if $connected = 0
    if $operating_ok_value > 0
      let microvolts = 1e6 * onoise_total
      echo "noise_output_band_g8_uv = $&microvolts"
      noise v(g8_outp, g8_outn) vdiff8 dec 10 312.5 1g
      let microvolts = 1e6 * onoise_total
      echo "noise_output_wide_g8_uv = $&microvolts"
    end
  end
end

* Print the estimate, the worse of the two states
if $operating_ok_value > 0
  echo "noise_estimate_g2_uv = $worst_g2_value"
  echo "noise_estimate_g8_uv = $worst_g8_value"
else
  echo "false operating point: the outputs or the sense nodes left 0.2 to 0.8 V"
end
.endc

.end
