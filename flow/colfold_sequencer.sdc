# Colfold sequencer constraints

current_design colfold_sequencer

# Clock at 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
# Each comparator output reaches the logic through a kit inverter, and every
# switch phase drives a kit buffer in the channel.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# Budget the inputs
# cmp_up, cmp_dn and az_in are asynchronous. Each feeds only the first stage of
# a synchroniser, so its delay bounds the wire to that stage and nothing more.
# rng_in, cal_in and cal_limit are static while az is high. rst_n may fall at
# any time. It reaches only the reset synchroniser, and its release is timed as
# if it came from a register on clk.
set inputs [list [get_ports az_in] [get_ports rng_in] [get_ports cal_in] [get_ports cal_limit*] \
                 [get_ports cmp_up] [get_ports cmp_dn] [get_ports rst_n]]
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs

# Budget the outputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
