Colfold long fold run: summing-node common mode over 2000 folds

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice
.include $ROOT/ip/colfold_channel.spice
.include $ROOT/benches/channel_core.spice

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* Input held at zero on vsensor/2 common mode
Vin_p input_p 0 {vsensor/2}
Vin_n input_n 0 {vsensor/2}

* Range 2
Vrange range 0 0

* Autozero, then folds at the highest rate the sequencer allows
* Up and down folds alternate every 13 clocks, so the output moves between 0 and
* -0.3 V while every fold steps Ca down and Cb up, as in any record. The phases
* follow the sequencer: rst opens on the decision edge, connect and step start
* one clock later for seven clocks, isolate for one clock, then reset.
.param clock = 20n
.param start = 1.2u
.param fold = {13 * clock}
Vaz_hold az_hold 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vaz az 0 pwl(0 {vdd} 1.02u {vdd} 1.021u 0)
Vconp conp 0 pulse(0 {vdd} {start + clock} 1n 1n {7 * clock - 1n} {2 * fold})
Vconn conn 0 pulse(0 {vdd} {start + fold + clock} 1n 1n {7 * clock - 1n} {2 * fold})
Vstp stp 0 pulse(0 {vdd} {start + clock} 1n 1n {8 * clock - 1n} {fold})
Vrst rst 0 pulse({vdd} 0 {start} 1n 1n {9 * clock - 1n} {fold})

* Channel
Xcore input_p input_n vinp vinn outp outn az_hold az_hold az conp conn stp rst range
+ cmp_up cmp_down vdda vddd channel_core


* Solve with KLU
.options klu

.control
set num_threads=1
save v(xcore.xchannel.sump) v(xcore.xchannel.sumn) v(xcore.vcm) v(outp) v(outn)
tran 1n 521.2u 0 5n
let common = 1000 * ((v(xcore.xchannel.sump) + v(xcore.xchannel.sumn)) / 2 - v(xcore.vcm))
let output = 1000 * (v(outp) - v(outn))

* Read the summing-node common mode after az and after each 500 folds
* Each window closes just before an up fold, when the output rests at zero.
meas tran common_start avg common from=1.1u to=1.19u
meas tran common_500 avg common from=131.125u to=131.195u
meas tran common_1000 avg common from=261.125u to=261.195u
meas tran common_1500 avg common from=391.125u to=391.195u
meas tran common_2000 avg common from=521.125u to=521.195u
meas tran common_high max common from=1.2u to=521.2u
meas tran common_low min common from=1.2u to=521.2u
echo "folds = 2000"
echo "common_start_mv = $&common_start"
echo "common_500_mv = $&common_500"
echo "common_1000_mv = $&common_1000"
echo "common_1500_mv = $&common_1500"
echo "common_2000_mv = $&common_2000"
echo "common_high_mv = $&common_high"
echo "common_low_mv = $&common_low"

* Read the output before the first fold and after the last
meas tran output_start avg output from=1.1u to=1.19u
meas tran output_end avg output from=521.125u to=521.195u
echo "output_start_mv = $&output_start"
echo "output_end_mv = $&output_end"
.endc

.end
