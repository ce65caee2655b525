* Colfold ramp stimulus and run

* The including deck sets range8 and ramp (the differential ramp in volts,
* 6.5 fold steps of 0.3 V divided by the gain, signed)
.include $ROOT/benches/channel_fixture.spice

* Request autozero from 0.1 us to 2.2 us, so that az opens near 2.28 us
vaz_in az_in 0 pwl(0 0 100n 0 101n {vdd} 2200n {vdd} 2201n 0)

* Ramp each input by half the differential ramp, on the input common mode
vinput_cm input_cm 0 {vsensor/2}
vinp_src inp_src input_cm pwl(0 0 2.4u 0 8.4u {ramp/2} 9.4u {ramp/2})
vinn_src inn_src input_cm pwl(0 0 2.4u 0 8.4u {-ramp/2} 9.4u {-ramp/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xcore.vthp) v(xcore.vthn) v(az) v(fold_valid) v(fold_up) v(overload)
+ v(xcore.xchannel.conp_d) v(xcore.xchannel.conn_d) v(cmp_up) v(cmp_dn)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
* Allow 5 ns steps between the clock edges
* The print step alone would cap every step.
tran 0.2n 9.4u 0 5n
wrdata channel.txt v(outp) v(outn) v(xcore.vthp) v(xcore.vthn) v(az) v(fold_valid) v(fold_up) v(overload)
+ v(xcore.xchannel.conp_d) v(xcore.xchannel.conn_d) v(cmp_up) v(cmp_dn)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
.endc
