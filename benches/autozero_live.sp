Colfold autozero with a live input, gain 2

* The input is held at +0.4 V through autozero, so that level becomes the zero
* of every fold. A triangle then rises 3.5 fold steps and falls 4, at about
* 0.075 V/us each way. It gives three up folds and three down folds, the last down fold at
* the held level itself, which the falling side passes with half a step to spare.
* Rising and falling at the same rate, the up and down folds carry equal and
* opposite latency errors, so their mean error against the rebuilt levels is
* the error of the zero. A fold is decided on a clock edge, so each side also
* carries the phase of its crossings against the clock, which the two sides do
* not share. That term is at most half a clock of slope, 0.75 mV at this rate,
* and the post script prints the bound as phase_bound_mv. The rate is half that
* of the ramp benches to keep it there, and a fold step takes 100 1/3 clocks, so
* with nominal steps the three folds of a side meet the clock at three phases
* and the term averages down.
.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice
.include $ROOT/ip/colfold_channel.spice

.param range8=0 held=0.4 rise=0.525 fall=0.6
.include $ROOT/benches/channel_fixture.spice

* Request autozero from 0.1 us to 3.1 us, so that az opens near 3.18 us
* Autozero lasts the 3 us that the README asks after a power-up.
vaz_in az_in 0 pwl(0 0 100n 0 101n {vdd} 3100n {vdd} 3101n 0)

* Hold, rise 3.5 steps in 7.0233 us, fall 4 steps in 8.0267 us, hold for 1 us
vinput_cm input_cm 0 {vsensor/2}
vinp_src inp_src input_cm pwl(0 {held/2} 3.3u {held/2} 10.3233u {(held+rise)/2} 18.35u {(held+rise-fall)/2}
+ 19.35u {(held+rise-fall)/2})
vinn_src inn_src input_cm pwl(0 {-held/2} 3.3u {-held/2} 10.3233u {-(held+rise)/2} 18.35u {-(held+rise-fall)/2}
+ 19.35u {-(held+rise-fall)/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(az) v(fold_valid) v(fold_up) v(overload) v(vinp) v(vinn)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
* Allow 5 ns steps between the clock edges
* The print step alone would cap every step.
tran 0.2n 19.35u 0 5n
wrdata channel.txt v(outp) v(outn) v(az) v(fold_valid) v(fold_up) v(overload) v(vinp) v(vinn)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
.endc
.end
