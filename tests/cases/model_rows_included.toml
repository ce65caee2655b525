# Model limits test: the included part
[[spec]]
name = "step_spread_g2"
figure = "packet.step_g2_mv"
min = 297
max = 303
unit = "mV"

[[spec]]
name = "cal_error_g2"
figure = "packet.cal_error_g2_pct"
min = -0.004
max = 0.004
unit = "%"
