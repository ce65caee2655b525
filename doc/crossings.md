# Colfold corner crossings and the long common-mode run

CI judges the channel at three corners: tt, ss_cold (slow, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (fast, 1.98 V, 85 C, resistors and capacitors low). The specification's ranges allow other crossings of process, supply, temperature and passives, and two runs outside CI cover them. This page records what they gave, failures included. Every figure here comes from the extracted OTA, CMFB and modulator with the comparator as its schematic, on commit f468fab.

## Corner crossings

`make crossings` runs the shortest bench of each block once, without mismatch, at nine crossings defined in `crossings/colfold_crossings.toml`. The benches are stability (OTA and common-mode loop), startup (CMFB), gain (modulator), comparator and ramp_g2_up (the comparator in the channel).

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | low |
| sf_cold_low | sf | 1.62 V | -40 C | typical |
| sf_hot_high | sf | 1.98 V | 85 C | typical |
| fs_cold_low | fs | 1.62 V | -40 C | typical |
| fs_hot_high | fs | 1.98 V | 85 C | typical |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

Every row held at every crossing. The table gives each row's value at each crossing.

| Row | Limit | ss_hot | ff_hot_low | ff_cold_high | sf_cold_low | sf_hot_high | fs_cold_low | fs_hot_high | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|---|---|---|
| folds_g2_up | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| window_g2_up (mV) | 350 or less | 329.9 | 330.1 | 328.9 | 327.2 | 329.4 | 327.1 | 330.4 | 329.1 | 330.2 |
| gain_g2 | 1.98 to 2.02 | 1.9997 | 1.9997 | 1.9998 | 1.9999 | 1.9996 | 1.9998 | 1.9995 | 1.9999 | 1.9994 |
| gain_g8 | 7.92 to 8.08 | 7.9968 | 7.9970 | 7.9982 | 7.9985 | 7.9967 | 7.9984 | 7.9963 | 7.9986 | 7.9938 |
| pm_g2 (deg) | 60 or more | 70.0 | 63.8 | 66.5 | 69.6 | 66.8 | 70.1 | 68.6 | 65.5 | 71.8 |
| pm_g8 (deg) | 60 or more | 84.0 | 81.1 | 82.4 | 84.0 | 82.4 | 84.2 | 83.1 | 82.2 | 84.5 |
| pm_cm (deg) | 45 or more | 60.5 | 52.1 | 54.1 | 58.8 | 55.8 | 59.7 | 59.8 | 52.6 | 62.2 |
| pm_az (deg) | 45 or more | 85.0 | 83.9 | 84.8 | 84.9 | 85.0 | 80.2 | 85.3 | 80.4 | 86.5 |
| startup_cm (mV) | 20 or less | 0.96 | 0.07 | 1.15 | 4.63 | 0.84 | 1.68 | 0.55 | 4.26 | 0.06 |
| comparator_trip (mV) | 297 to 303 | 299.83 | 299.62 | 300.07 | 299.87 | 299.87 | 299.87 | 299.70 | 300.03 | 299.72 |
| comparator_delay (ns) | 15 or less | 12.90 | 11.68 | 10.75 | 11.20 | 13.15 | 10.66 | 12.55 | 11.74 | 12.42 |
| comparator_release (ns) | 40 or less | 2.93 | 3.00 | 2.98 | 2.31 | 3.65 | 2.55 | 3.73 | 2.29 | 3.69 |
| comparator_trip_drift (mV) | -2 to 2 | -0.11 | -0.82 | -0.03 | -0.03 | -0.12 | -0.02 | -0.50 | -0.03 | -0.35 |

The ramp's crossing-to-step latency, which no row binds, was 65.6 to 70.8 ns at its largest over the crossings. The lowest margins sit where the hot, fast devices meet the low supply (ff_hot_low), as at ff_hot in CI. The common-mode loop keeps 7 degrees over its limit there.

No block needed a repair for the crossings, so the project's configuration gained no row from them.

## Long common-mode run

`make common-mode` runs 2000 folds of range 2 on the extracted core at ss_cold and ff_hot, outside CI, with the input at zero and up and down folds alternating every 13 clocks, as fast as the sequencer allows. Each fold steps Ca down and Cb up, so a Ca/Cb mismatch or uneven switch charge would pile common-mode charge on the summing nodes (design review finding 7). The run reads the summing-node common mode less vcm after az and after every 500 folds, each time just before an up fold. It ran on commit f468fab, and each corner took about 95 minutes on one core.

| Summing-node common mode less vcm (mV) | ss_cold | ff_hot |
|---|---|---|
| After az | -1.83 | -1.58 |
| After 500 folds | 1.82 | 3.73 |
| After 1000 folds | 1.93 | 4.36 |
| After 1500 folds | 1.88 | 4.08 |
| After 2000 folds | 1.88 | 4.04 |
| Lowest during the run | -3.23 | -2.70 |
| Highest during the run | 5.47 | 9.37 |

The common mode settles within the first 500 folds, near 1.9 mV at ss_cold and 4 mV at ff_hot, and does not drift after that. The top-plate reset to vcm at every fold pulls it back, as the review expected. The output after the 2000th fold sat at -5.0 mV at ss_cold and -11.6 mV at ff_hot. Spread over 1000 pairs of folds that is 5 and 12 uV a pair, 0.002 and 0.004 % of the step, and the run does not separate it from leakage on the floating summing nodes over its 520 us.
