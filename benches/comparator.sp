Colfold comparator: delay, trip point, current and input capacitance

.include $ROOT/ip/colfold_comparator.spice

* Supplies and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vssa vssa 0 0
Ibias ibias 0 2u

* Reference at vwin through 1 kOhm
Vwin win 0 0.65
Rwin win inn 1k

* Input ramps through 1 kOhm, sensed by a 0 V source for the charge figure.
* 0.16 V/us from vcm up to 0.80 V and back, then 0.016 V/us through
* vwin +-25 mV for the trip point, wide enough for mismatch samples.
Vin src 0 PWL(0 0.5 1u 0.5 2.875u 0.8 3.5u 0.8 5.375u 0.5 6u 0.5
+ 6.78125u 0.625 9.90625u 0.675 10.3u 0.675 13.425u 0.625 13.7u 0.625) AC 1
Rin src sense 1k
Vsense sense inp 0

* Device under test, loaded by two kit inverters on the digital supply
Xdut inp inn out ibias vdda vssa colfold_comparator
Xinv1 out 0 0 vddd vddd inv1 sky130_fd_sc_hd__inv_1
Xinv2 inv1 0 0 vddd vddd inv2 sky130_fd_sc_hd__inv_1
Xinv3 inv2 0 0 vddd vddd inv3 sky130_fd_sc_hd__inv_1

* Input difference and first inverter output against vdd/2
Bdiff diff 0 V = v(inp) - v(inn)
Bedge edge 0 V = v(inv1) - v(vddd) / 2

.control
set num_threads=1

* Measure input capacitance at rest (inp at vcm)
ac lin 3 1meg 3meg
let cin = imag(i(vsense)) / (2 * pi * frequency)
meas ac cin_f find cin at=1meg
let input_cap_ff = cin_f * 1e15
echo "input_cap_ff = $&input_cap_ff"

* Run the ramps
tran 0.1n 13.7u 0 0.2n
meas tran tin_r when v(diff)=0 rise=1 from=1u to=3.5u
meas tran tout_r when v(edge)=0 fall=1 from=1u to=3.5u
meas tran tin_f when v(diff)=0 fall=1 from=3.5u to=6u
meas tran tout_f when v(edge)=0 rise=1 from=3.5u to=6u
let delay_rise_ns = (tout_r - tin_r) * 1e9
let delay_fall_ns = (tout_f - tin_f) * 1e9

* Trip point from the slow ramp, at the first inverter's switching point
meas tran trip_r find v(diff) when v(edge)=0 fall=1 from=6.78u to=10.3u
meas tran trip_f find v(diff) when v(edge)=0 rise=1 from=10.3u to=13.7u
let vos_mv = (trip_r + trip_f) / 2 * 1e3
let ramp_split_mv = (trip_r - trip_f) * 1e3

* Supply current at rest, less the bias pin
meas tran ivdda avg i(vdda) from=0.5u to=0.95u
let current_ua = (-ivdda - 2e-6) * 1e6

* Charge drawn through the rising ramp
meas tran qin integ i(vsense) from=1u to=3.5u
let input_charge_cap_ff = qin / 0.3 * 1e15

* Output levels at rest and after the rising ramp
meas tran out_low find v(out) at=0.95u
meas tran out_high find v(out) at=3.4u

echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "vos_mv = $&vos_mv"
echo "ramp_split_mv = $&ramp_split_mv"
echo "current_ua = $&current_ua"
echo "input_charge_cap_ff = $&input_charge_cap_ff"
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
.endc
.end
