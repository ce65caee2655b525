Colfold sine, one period at gain 2

* One period of a 20 kHz, 7.0 Vpp differential sine, started 100 ns after
* az opens; the PWL runs to T + 0.4 us and folds up to T + 0.25 us count
.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice
.include $ROOT/ip/colfold_channel.spice

.param range8=0
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/sine_stimulus.spice

* Request autozero from 0.1 us to 2.2 us, so that az opens near 2.28 us
vaz_in az_in 0 pwl(0 0 100n 0 101n {vdd} 2200n {vdd} 2201n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xcore.vthp) v(xcore.vthn) v(az) v(fold_valid) v(fold_up) v(overload) v(vdda) i(vvdda)
+ v(vinp) v(vinn) v(xcore.xchannel.conp_d) v(xcore.xchannel.conn_d)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
* Allow 5 ns steps between the clock edges
* The print step alone would cap every step.
tran 0.5n 52.8u 0 5n
wrdata channel.txt v(outp) v(outn) v(xcore.vthp) v(xcore.vthn) v(az) v(fold_valid) v(fold_up) v(overload)
+ v(vdda) i(vvdda) v(vinp) v(vinn) v(xcore.xchannel.conp_d) v(xcore.xchannel.conn_d)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
.endc
.end
