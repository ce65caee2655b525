Colfold comparator: trip level and its drift, delay, release, current and headroom

* The comparator stores its offset while az is high and then trips at
* inp - inn = vthp - vthn. The inputs come from a low source impedance like the
* OTA's outputs, loaded by a second comparator's plates as in the channel, and
* the output drives two kit inverters on the digital supply. A second read of the
* trip level after an idle of 3.2 ms, the length of a record, checks the leakage
* of the stored gates.

.include $ROOT/ip/colfold_comparator.spice

* Supplies, with the device under test on its own
Vdda vdda 0 {vdd}
Vdda_load vdda_load 0 {vdd}
Vddd vddd 0 {vdd}

* Bias, 2 uA drawn out of each pin
Ibias ibias 0 2u
Ibias_load ibias_load 0 2u

* References, each through 1 kOhm
Vthp_src vthp_src 0 0.65
Rthp vthp_src vthp 1k
Vthn_src vthn_src 0 0.35
Rthn vthn_src vthn 1k

* Autozero on the sequencer's timing
* az_hold falls one 20 ns clock before az, and both reach the switches through
* kit buffers and inverters.
.param t_hold = 600n
.param t_az = 620n
Vaz_hold az_hold_in 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+0.3n} 0)
Vaz az_in 0 pwl(0 {vdd} {t_az} {vdd} {t_az+0.3n} 0)
Xbuf_hold az_hold_in 0 0 vddd vddd az_hold sky130_fd_sc_hd__buf_2
Xinv_hold az_hold_in 0 0 vddd vddd az_hold_b sky130_fd_sc_hd__inv_2
Xbuf_az az_in 0 0 vddd vddd az sky130_fd_sc_hd__buf_2
Xinv_az az_in 0 0 vddd vddd az_b sky130_fd_sc_hd__inv_2

* Differential input around 0.5 V common mode
* Zero until 800 ns for the release, a fast run to 270 mV, 0.16 V/us through the
* trip level to 340 mV for the delay, a hold there, back to 294 mV, and then a
* ramp of 0.001 V/us to 306 mV for the trip level. At that rate the comparator
* lags by less than 0.1 mV, less than 0.6 ns of the delay. The input then rests at
* zero with the controls static, and 3.2 ms after the first ramp a run to 294 mV
* and the same ramp read the trip level again. A run to 400 mV after it reads a
* larger upward drift, late by the delay.
.param idle = 3200u
Vin_cm in_cm 0 0.5
Vinp_src inp_src in_cm pwl(0 0 800n 0 1070n 0.135 1507.5n 0.17 1557.5n 0.17 1603.5n 0.147
+ 1700n 0.147 13700n 0.153 13750n 0 {idle+1300n} 0 {idle+1594n} 0.147 {idle+1700n} 0.147
+ {idle+13700n} 0.153 {idle+13800n} 0.2)
Vinn_src inn_src in_cm pwl(0 0 800n 0 1070n -0.135 1507.5n -0.17 1557.5n -0.17 1603.5n -0.147
+ 1700n -0.147 13700n -0.153 13750n 0 {idle+1300n} 0 {idle+1594n} -0.147 {idle+1700n} -0.147
+ {idle+13700n} -0.153 {idle+13800n} -0.2)

* Source impedance of the OTA's outputs
Rinp inp_src inp 3k
Rinn inn_src inn 3k

* Device under test, loaded by two kit inverters and the wire estimate of the channel
Xdut inp inn vthp vthn out az_hold az_hold_b az az_b ibias vdda 0 colfold_comparator
Xinv1 out 0 0 vddd vddd edge sky130_fd_sc_hd__inv_1
Xinv2 edge 0 0 vddd vddd decision sky130_fd_sc_hd__inv_1
Cw_out out 0 3f

* The other comparator of the channel, whose plates load the same inputs
Xload inn inp vthp vthn load_out az_hold az_hold_b az az_b ibias_load vdda_load 0
+ colfold_comparator
Xload_inv1 load_out 0 0 vddd vddd load_edge sky130_fd_sc_hd__inv_1
Xload_inv2 load_edge 0 0 vddd vddd load_decision sky130_fd_sc_hd__inv_1

* Tighten reltol
* The gates float after az_hold, and at the default tolerance the trip level of
* single runs moves by up to 0.6 mV with the time step.
.options reltol=1e-5

* Lower gmin below the junction leakage
* BSIM4 puts gmin across every source and drain junction. At the default 1e-12 S
* it would carry about 2 pA into each stored gate, as much as the junction leakage
* of its switch and dummy at 85 C, so gmin and not the leakage would set the drift.
.option gmin=1e-15

* Place time points through autozero, release and delay
* The idle runs in steps of up to 2 us. A pulse train on a resistor gives ngspice
* a breakpoint every nanosecond until the first slow ramp, so that release and
* delay are resolved as with a 1 ns step. On the slow ramps the step follows the
* truncation error, and the trip level agrees with a 1 ns step within 0.02 mV.
Vstep step 0 pulse(0 1 0 1n 1n 1n 4n 440)
Rstep step 0 1k

.control
set num_threads=1
set noaskquit
let supply = @vddd[dc]
let half = supply / 2
save v(inp) v(inn) v(out) v(edge) v(az) i(vdda)
+ @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vdsat]

* Run through both reads, to the idle plus 13.8 us
tran 1n 3213.8u 0 2u
let diff = v(inp) - v(inn)

* Release: last time out is above the first inverter's threshold after az falls
meas tran az_fall when v(az)=half fall=1
let late = (time gt az_fall) * (time lt 800n)
let out_high = v(edge) lt half
let high_time = time * late * out_high
let last_high = vecmax(high_time)
let release = last_high - az_fall
if release lt 0
  let release = 0
end
let release_ns = release * 1e9

* Trip level on the slow ramp, at the first inverter's edge
meas tran trip_time when v(edge)=half fall=1 from=1700n
meas tran trip find diff at=trip_time
let trip_mv = trip * 1e3

* Trip level again after the idle
* A trip during the idle reads zero, a drift of -300 mV.
meas tran trip_time_end when v(edge)=half fall=1 from=13800n
meas tran trip_end find diff at=trip_time_end
let trip_drift_mv = (trip_end - trip) * 1e3

* Delay on the 0.16 V/us ramp, from the crossing of the trip level
meas tran cross_time when diff=trip rise=1 from=1070n
meas tran edge_time when v(edge)=half fall=1 from=1070n
let delay_ns = (edge_time - cross_time) * 1e9

* Saturation margins at the trip, where the gates sit at their stored level
meas tran pair_a_vds find @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] at=trip_time
meas tran pair_a_vdsat find @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=trip_time
meas tran pair_b_vds find @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] at=trip_time
meas tran pair_b_vdsat find @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=trip_time
meas tran tail_vds find @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vds] at=trip_time
meas tran tail_vdsat find @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vdsat] at=trip_time
let pair_margin = min(pair_a_vds - pair_a_vdsat, pair_b_vds - pair_b_vdsat)
let pair_margin_mv = pair_margin * 1e3
let tail_margin_mv = (tail_vds - tail_vdsat) * 1e3

* Supply current, bias pin included, in autozero and with out low and high
meas tran current_az avg i(vdda) from=400n to=590n
meas tran current_low avg i(vdda) from=700n to=800n
meas tran current_high avg i(vdda) from=1530n to=1557n
let az_current_ua = -current_az * 1e6

* Report the larger of the two
let current_ua = -min(current_low, current_high) * 1e6

echo "trip_mv = $&trip_mv"
echo "trip_drift_mv = $&trip_drift_mv"
echo "delay_ns = $&delay_ns"
echo "release_ns = $&release_ns"
echo "current_ua = $&current_ua"
echo "az_current_ua = $&az_current_ua"
echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
.endc

.end
