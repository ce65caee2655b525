Colfold full calibration on transistors, range 2, with the sequencer in co-simulation

.include $ROOT/ip/colfold_ota.spice
.include $ROOT/ip/colfold_cmfb.spice
.include $ROOT/ip/colfold_modulator.spice
.include $ROOT/ip/colfold_comparator.spice
.include $ROOT/ip/colfold_channel.spice
.include $ROOT/benches/channel_core.spice

* Supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}

* Inputs held at vsensor/2 through the whole calibration
vinput_cm input_cm 0 {vsensor/2}

* Clock, 50 MHz, as a digital source into the sequencer
vclock_control clock_control 0 0
aclock clock_control d_clk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5
+ init_phase=0 rise_delay=0.6n fall_delay=0.6n)

* Reset, autozero request, range 2 and the calibration with K_max of 2^14
vrst_n rst_n 0 pwl(0 0 50n 0 51n {vdd})
vaz_in az_in 0 pwl(0 0 100n 0 101n {vdd} 3100n {vdd} 3101n 0)
vrng_in rng_in 0 0
vcal_in cal_in 0 {vdd}
vcal_limit1 cal_limit1 0 0
vcal_limit0 cal_limit0 0 {vdd}

* Sequencer with the calibration count in place of the fold count
alogic_in [rst_n az_in rng_in cal_in cal_limit1 cal_limit0 cmp_up cmp_dn]
+ [d_rst_n d_az_in d_rng_in d_cal_in d_cal_limit1 d_cal_limit0 d_cmp_up d_cmp_dn] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
asequencer [d_clk d_rst_n d_az_in d_rng_in d_cal_in d_cal_limit1 d_cal_limit0 d_cmp_up d_cmp_dn]
+ [d_az_hold d_cmp_hold d_az d_conp d_conn d_stp d_rst d_rng d_fold_valid d_fold_up d_overload
+ d_cal_busy d_cal_valid d_cal_void d_cal_up d_k16 d_k15 d_k14 d_k13 d_k12 d_k11 d_k10 d_k9 d_k8
+ d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/colfold_cosim_calibration.so"
alogic_out [d_az_hold d_cmp_hold d_az d_conp d_conn d_stp d_rst d_rng d_overload
+ d_cal_busy d_cal_valid d_cal_void d_cal_up]
+ [az_hold cmp_hold az conp conn stp rst rng overload cal_busy cal_valid cal_void cal_up] logic_out
acount_out [d_k16 d_k15 d_k14 d_k13 d_k12 d_k11 d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0]
+ [k16 k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)

* Channel with pads, references and bias
xcore input_cm input_cm vinp vinn outp outn az_hold cmp_hold az conp conn stp rst rng cmp_up cmp_dn
+ vdda vddd channel_core

* Solve with KLU, which is faster on the extracted core
.options klu

* Tighten reltol
* The walk reads d from hundreds of packets on floating summing nodes, and at
* the default tolerance single packets lose up to 0.4 % of a step, as in the
* packet bench.
.options reltol=1e-5

.control
set num_threads=1
save v(outp) v(outn) v(cal_busy) v(cal_valid) v(cal_void) v(cal_up) v(overload) v(conp) v(conn) v(vddd)
+ v(cmp_up) v(cmp_dn)
+ v(k16) v(k15) v(k14) v(k13) v(k12) v(k11) v(k10) v(k9) v(k8)
+ v(k7) v(k6) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0)

* Stop once a result is held
* It is written as the walk ends, 51 clocks before busy falls. A run with no
* result goes on to the end and reports it.
stop when v(cal_valid) gt 0.5

* Run up to the longest walk at d = 0.19 %, with 5 ns steps between the edges
tran 0.2n 900u 0 5n

* Read the result where the run stopped
* ngspice reads > on a control line as a redirection, so comparisons use gt.
let last = length(time) - 1
let half = v(vddd)[last] / 2
let stop_us = 1e6 * time[last]
let valid = v(cal_valid)[last] gt half
let void = v(cal_void)[last] gt half
let up = v(cal_up)[last] gt half
let overload_seen = v(overload)[last] gt half
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let count = count + weight * (v(k{$bit})[last] gt half)
  let weight = 2 * weight
end
echo "stop_us = $&stop_us"
echo "cal_valid = $&valid"
echo "cal_void = $&void"
echo "cal_up = $&up"
echo "cal_count = $&count"
echo "overload = $&overload_seen"

* Keep the walk for inspection
set wr_singlescale
set wr_vecnames
wrdata walk.txt v(outp) v(outn) v(conp) v(conn) v(cmp_up) v(cmp_dn) v(cal_busy)
.endc

.end
