* Colfold channel fixture with the sequencer

* The including deck sets range8 (0 or 1), drives az_in, and drives inp_src and
* inn_src around vsensor/2. az opens 60 to 80 ns after az_in falls, and the
* stimulus starts at least 100 ns after that.
.include $ROOT/benches/channel_core.spice

* Supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}

* Clock, 50 MHz, as a digital source into the sequencer
* The clock reaches no analog node, so it stays in the digital domain. An analog
* clock through a kit buffer made the solver step through every edge, and on the
* extracted core that tripled the run time of every clocked bench. Rising edges
* come at 10.6 ns and every 20 ns after, as the buffered analog clock's did.
vclock_control clock_control 0 0
aclock clock_control d_clk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5
+ init_phase=0 rise_delay=0.6n fall_delay=0.6n)

* Reset, range pin and calibration
* Every channel bench runs with the calibration off. cal_limit selects the
* longest calibration, 2^14 pairs here.
vrst_n rst_n 0 pwl(0 0 50n 0 51n {vdd})
vrng_in rng_in 0 {range8*vdd}
vcal_in cal_in 0 0
vcal_limit1 cal_limit1 0 0
vcal_limit0 cal_limit0 0 {vdd}

* Sequencer in Verilator co-simulation
alogic_in [rst_n az_in rng_in cal_in cal_limit1 cal_limit0 cmp_up cmp_dn]
+ [d_rst_n d_az_in d_rng_in d_cal_in d_cal_limit1 d_cal_limit0 d_cmp_up d_cmp_dn] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
asequencer [d_clk d_rst_n d_az_in d_rng_in d_cal_in d_cal_limit1 d_cal_limit0 d_cmp_up d_cmp_dn]
+ [d_az_hold d_cmp_hold d_az d_conp d_conn d_stp d_rst d_rng d_fold_valid d_fold_up d_overload
+ d_cal_busy d_cal_valid d_cal_void d_cal_up
+ d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8
+ d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/colfold_cosim.so"
alogic_out [d_az_hold d_cmp_hold d_az d_conp d_conn d_stp d_rst d_rng d_fold_valid d_fold_up d_overload
+ d_cal_busy d_cal_valid d_cal_void d_cal_up]
+ [az_hold cmp_hold az conp conn stp rst rng fold_valid fold_up overload
+ cal_busy cal_valid cal_void cal_up] logic_out
acount_out [d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8
+ d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [count15 count14 count13 count12 count11 count10 count9 count8
+ count7 count6 count5 count4 count3 count2 count1 count0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)

* Channel with pads, references and bias
xcore inp_src inn_src vinp vinn outp outn az_hold cmp_hold az conp conn stp rst rng cmp_up cmp_dn
+ vdda vddd channel_core

* Solve with KLU, which is faster on the extracted core
.options klu
