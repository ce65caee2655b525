# Model limits test: rows here and in the included file
include = "tests/cases/model_rows_included.toml"

[[spec]]
name = "step_match_g2"
figure = "packet.match_g2_pct"
min = -0.3
max = 0.3
unit = "%"

[[spec]]
name = "comparator_delay"
figure = "comparator.delay_ns"
max = 15
unit = "ns"
