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

## Whole calibration on transistors

`make calibration` runs one whole calibration on the extracted core with the sequencer in co-simulation (range 2, ff_hot, K_max = 2^14), through the command bench `calibration_full` in `crossings/colfold_crossings.toml`. The deck holds the input at its autozero level, takes the calibration count from the sequencer's second co-simulation library, and stops when cal_valid rises or at 900 us. It asks for the mismatch sample of seed 18, which was the ff_hot sample with the largest range-2 up/down difference when the packet bench held autozero for 1 us. That bench gave it d = +0.191 % from its signal folds and +0.170 % from its pairs (cal_error -0.021 %). With the 3 us of autozero that the packet bench now holds, the same sample gives d = -0.002 % in the CI run of 6b1223f.

The same seed does not draw the same die in this deck. After 1 us of autozero the packet bench's sample 18 rested at +2.35 mV at the output, and the calibration deck's at +0.27 mV. ngspice draws the mismatch of each device in the order in which it builds the netlist, and the two decks differ there, so a seed names a die only within one deck. The d of the calibration deck's die is therefore not the packet bench's 0.19 %.

The run started at 20:17 and had not finished when the work on this revision stopped, after 2 h 25 min on one core (part of it beside a CI run), so it gives no K yet. An 8 us run of the same deck on the same die shows why it is long. From the first trip on, each up packet and each down packet moved the output by 301.60 mV, and over nine pairs the output at the start of each pair stayed at 301.65 to 301.66 mV. That die's d in the walk is therefore within about 0.001 % of zero, under the calibration's resolution of 0.012 % at K_max = 2^14, so its walk is expected to run to K_max (8.5 ms) and end with no result and no flag. A K against the packet bench's d still needs a deck whose die is the packet bench's, or a seed of this deck with a larger d, and the pending list keeps cal_error open.

The first two runs of this deck found two design failures, both recorded in doc/design_notes.md. The stop condition on busy interrupted the first operating point, and the walk turned back at once on a die whose step exceeds its trip level. The sequencer was mended for the second, and the run above uses the sequencer of commit 670cb7c, whose walk rules came before the arming and confirmation runs of the CI run's sequencer. That run held az_in for 2.1 us. The deck now holds it for 3 us, the least autozero after a power-up, and has not been run since.
