# Colfold

Colfold is an open SKY130 IP block for sensor-interface chips. It is a folding delta amplifier with time-based reconstruction. It lets a 1.8 V core digitise a 7.2 Vpp differential signal at 2.5 V common mode from a 5 V sensor die, four times its own supply, without an attenuator.

A capacitive-feedback amplifier holds a gain of 2 or 8, set by the range pin. Each time its differential output reaches +0.3 V or -0.3 V, a reference-charge packet removes charge equal to the feedback capacitor times 0.3 V and returns the output to the centre. The output therefore stays in a 0.6 V window. A sequencer clocked at 50 MHz counts the folds and stamps each one, and the signal is rebuilt by cubic-spline interpolation through the time-stamped fold levels. Each fold marks an input step of 0.3 V divided by the gain.

```
            Cin (12 or 48 Cu)                 Cf (6 Cu), crossed
 vinp --||-- sump (OTA inp) ---------------||--------- outn --+
                 |  packet Ca, Cb                              +--> comparator up   (outp - outn > vthp - vthn) --+
 vinn --||-- sumn (OTA inn) ---------------||--------- outp --+--> comparator down (outn - outp > vthp - vthn) --+--> sequencer --> count, stamp
                 OTA with aux autozero pair, CMFB holds (outp + outn)/2 at vcm          switch phases <------------------+
```

Each comparator stores its own offset on input capacitors while az is high and then trips at the differential threshold vthp - vthn, 0.3 V. The OTA, its common-mode feedback and the modulator (input, feedback and packet capacitors with their switches) are drawn, and every channel bench simulates their extracted netlists. The comparator is simulated as its schematic with estimated wire loads.

## Results

Every figure below comes from the `signoff run signoff/colfold.toml` that `.ci/run` made on a clean clone of commit 6b1223f on 2026-12-22, with the OTA, CMFB and modulator extracted from their layout and the comparator as its schematic. Mismatch figures are |mean| + 3 sigma of 30 fixed-seed samples at each corner. The SNDR rows and the model's step come from the real-number model, whose parameters the model benches take from block decks on the same netlists at the same corner and from the limits of the rows that hold the block errors. The verdict of that run is SIGNOFF OPEN: 56 of 62 items pass and every row that misses is on the pending list (`signoff/pending`). The table is the one signoff wrote for that run, with the worst value over the corners. doc/datasheet.md gives the same figures by range and use.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Folds on a rising 6.5-step ramp, gain 2 | at least 6, at most 6 | 6 | folds | tt | 6 | 6 | met on the schematic |
| Folds on a falling 6.5-step ramp, gain 2 | at least 6, at most 6 | 6 | folds | tt | 6 | 6 | met on the schematic |
| Folds on a rising 6.5-step ramp, gain 8 | at least 6, at most 6 | 6 | folds | tt | 6 | 6 | met on the schematic |
| Folds on a falling 6.5-step ramp, gain 8 | at least 6, at most 6 | 6 | folds | tt | 6 | 6 | met on the schematic |
| Largest differential output on the rising ramp, gain 2 | at most 350 | 330.7 | mV | ff_hot | 327.85 | 330.7 | met on the schematic |
| Largest differential output on the falling ramp, gain 2 | at most 350 | 330.79 | mV | ff_hot | 327.88 | 330.79 | met on the schematic |
| Largest differential output on the rising ramp, gain 8 | at most 350 | 327.92 | mV | ff_hot | 324.15 | 327.92 | met on the schematic |
| Largest differential output on the falling ramp, gain 8 | at most 350 | 327.56 | mV | tt | 324.33 | 327.56 | met on the schematic |
| Closed-loop gain, range 2 | at least 1.98, at most 2.02 | 1.9996 |  | ff_hot | 1.9996 | 1.9998 | met on the schematic |
| Closed-loop gain, range 8 | at least 7.92, at most 8.08 | 7.9967 |  | ff_hot | 7.9967 | 7.9985 | met on the schematic |
| Input-referred offset after autozero, range 2, \|mean\| + 3 sigma | at least -3, at most 3 | 1.0595 | mV | ss_cold, 3sigma of 30 samples | -0.93889 | 1.0595 | met on the schematic |
| Input-referred offset after autozero, range 8, \|mean\| + 3 sigma | at least -3, at most 3 | -0.7256 | mV | tt, 3sigma of 30 samples | -0.7256 | 0.66231 | met on the schematic |
| Offset after autozero, range 2, stretch goal | at least -1, at most 1 | 1.0595 | mV | ss_cold, 3sigma of 30 samples | -0.93889 | 1.0595 | missed on the schematic (stretch) |
| Offset after autozero, range 8, stretch goal | at least -1, at most 1 | -0.7256 | mV | tt, 3sigma of 30 samples | -0.7256 | 0.66231 | met on the schematic (stretch) |
| Up step against down step, range 2, \|mean\| + 3 sigma | at least -0.3, at most 0.3 | -0.037201 | % | ss_cold, 3sigma of 30 samples | -0.037201 | 0.036385 | met on the schematic |
| Up step against down step, range 8, \|mean\| + 3 sigma | at least -0.3, at most 0.3 | 0.050072 | % | ss_cold, 3sigma of 30 samples | -0.047606 | 0.050072 | met on the schematic |
| OTA phase margin, range 2 | at least 60 | 63.936 | deg | ff_hot | 63.936 | 72.934 | met on the schematic |
| OTA phase margin, range 8 | at least 60 | 81.041 | deg | ff_hot | 81.041 | 85.584 | met on the schematic |
| Common-mode feedback loop phase margin | at least 45 | 52.255 | deg | ff_hot | 52.255 | 63.267 | met on the schematic |
| Autozero loop phase margin | at least 45 | 82.221 | deg | ss_cold | 82.221 | 85.183 | met on the schematic |
| Output common-mode error 10 us after the supply ramp | at most 20 | 4.9224 | mV | ss_cold | 0.075225 | 4.9224 | met on the schematic |
| Folds in one period of a 20 kHz, 7.0 Vpp sine, gain 2 | at least 92, at most 92 | 92 | folds | tt | 92 | 92 | met on the schematic |
| Highest less lowest fold count in that period | at least 46, at most 46 | 46 | folds | tt | 46 | 46 | met on the schematic |
| Analog supply power while folding, bias currents included | at most 500 | 134.45 | uW | tt | 134.45 | 134.45 | met on the schematic |
| SNDR in 20 kHz, full-scale 5 kHz input, gain 2, on the model | at least 48 | 53.611 | dB | ff_hot | 53.611 | 54.576 | met on the schematic |
| SNDR on the model, stretch goal | at least 56 | 53.611 | dB | ff_hot | 53.611 | 54.576 | missed on the schematic (stretch) |
| Model mean fold step against the transistors' step from comparator edge times | at most 1 | -0.095239 | % | ss_cold | -0.11116 | -0.095239 | met on the schematic |
| Failed checks of the self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output bits still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners | at least 0 | 0.2713 | ns | tt | 0.2713 | 0.2713 | met |
| Worst hold slack at the slow and fast corners | at least 0 | 0.093 | ns | tt | 0.093 | 0.093 | met |
| Mean trip level of the two comparators, range 2, read on a 0.6 V/us output ramp | at least 270, at most 330 | 307 | mV | ss_cold, 3sigma of 30 samples | 302.76 | 307 | met on the schematic |
| Change of the input-referred window centre over the longest calibration (34.08 ms), its re-centre and the 3.2 ms record after autozero, range 2, static controls and gmin lowered | at least -1, at most 1 | -0.75469 | mV | ss_cold | -0.75469 | 0.50053 | met on the schematic |
| Change of the input-referred window centre over the longest calibration (34.08 ms), its re-centre and the 3.2 ms record after autozero, range 8, static controls and gmin lowered | at least -1, at most 1 | 0.30017 | mV | ff_hot | -0.18863 | 0.30017 | met on the schematic |
| d of a forced pair at the end of the record less d right after autozero, range 2, in % of the step, over the longest calibration and the record | at least -0.004, at most 0.004 | 0.0014107 | % | ss_cold | -0.00018384 | 0.0014107 | met on the schematic |
| d of a forced pair at the end of the record less d right after autozero, range 8, in % of the step, over the longest calibration and the record | at least -0.004, at most 0.004 | 0.019379 | % | ff_hot | 0.00024712 | 0.019379 | missed on the schematic |
| Change of the input-referred window centre across a re-centre after forced packets, range 2 | at least -0.5, at most 0.5 | -0.75139 | mV | ss_cold | -0.75139 | -0.34569 | missed on the schematic |
| Change of the input-referred window centre across a re-centre after forced packets, range 8 | at least -0.5, at most 0.5 | -0.18954 | mV | ss_cold | -0.18954 | -0.087811 | met on the schematic |
| Largest change of a comparator's trip level across a re-centre, both comparators and both ranges, read on a 0.6 V/us output ramp | at least -2, at most 2 | 0.0739 | mV | ss_cold | -0.041 | 0.0739 | met on the schematic |
| Overload raised while a 7.2 Vpp, 20 kHz sine drives range 8, before the autozero | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Overload low at every sample from the moment az opens after that autozero to the end of the ramp | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Folds in the ramp's direction on the 6.5-step ramp of range 8 after that autozero | at least 6, at most 6 | 6 | folds | tt | 6 | 6 | met on the schematic |
| Largest differential output on that ramp, gain 8 | at most 350 | 327.59 | mV | tt | 324.35 | 327.59 | met on the schematic |
| Input-referred noise from 312.5 Hz to 20 kHz, range 2: an estimate from .noise, the worse of the channel between folds and with the packet connected, sampled kT/C not included | at most 50 | 47.097 | uV | ff_hot | 40.516 | 47.097 | met on the schematic |
| Input-referred noise from 312.5 Hz to 20 kHz, range 8: an estimate from .noise, the worse of the channel between folds and with the packet connected, sampled kT/C not included | at most 50 | 30.753 | uV | ff_hot | 27.141 | 30.753 | met on the schematic |
| Up step against down step, range 2, \|mean\| + 3 sigma, held for the 16-period record | at least -0.02, at most 0.02 | -0.037201 | % | ss_cold, 3sigma of 30 samples | -0.037201 | 0.036385 | missed on the schematic |
| Up step against down step, range 8, \|mean\| + 3 sigma, held for the 16-period record | at least -0.02, at most 0.02 | 0.050072 | % | ss_cold, 3sigma of 30 samples | -0.047606 | 0.050072 | missed on the schematic |
| Mean of the up and down fold steps at the output, range 2 | at least 297, at most 303 | 301.94 | mV | ff_hot | 299.97 | 301.94 | met on the schematic |
| Mean of the up and down fold steps at the output, range 8 | at least 297, at most 303 | 298.99 | mV | ss_cold | 298.99 | 300.98 | met on the schematic |
| Pairs' d less the signal folds' d, range 2, \|mean\| + 3 sigma, in % of the step | at least -0.004, at most 0.004 | -0.0095933 | % | ss_cold, 3sigma of 30 samples | -0.0095933 | 0.0076759 | missed on the schematic |
| Pairs' d less the signal folds' d, range 8, \|mean\| + 3 sigma, in % of the step | at least -0.004, at most 0.004 | -0.010068 | % | ss_cold, 3sigma of 30 samples | -0.010068 | 0.004157 | missed on the schematic |
| Mean of the up and down fold steps, range 2, \|mean\| + 3 sigma | at least 297, at most 303 | 302.64 | mV | ff_hot, 3sigma of 30 samples | 299.14 | 302.64 | met on the schematic |
| Mean of the up and down fold steps, range 8, \|mean\| + 3 sigma | at least 297, at most 303 | 298.37 | mV | ss_cold, 3sigma of 30 samples | 298.37 | 301.49 | met on the schematic |
| Mean trip level less the step, range 2, \|mean\| + 3 sigma | at least -10, at most 10 | 7.2742 | mV | ss_cold, 3sigma of 30 samples | 0.54709 | 7.2742 | met on the schematic |
| Mean trip level less the step, range 8, \|mean\| + 3 sigma | at least -10, at most 10 | 8.0107 | mV | ss_cold, 3sigma of 30 samples | 1.7915 | 8.0107 | met on the schematic |
| Up comparator's trip level less the down comparator's, range 2, \|mean\| + 3 sigma | at least -12, at most 12 | 4.3801 | mV | ss_cold, 3sigma of 30 samples | -3.9666 | 4.3801 | met on the schematic |
| Up comparator's trip level less the down comparator's, range 8, \|mean\| + 3 sigma | at least -12, at most 12 | 4.3797 | mV | ss_cold, 3sigma of 30 samples | -4.0022 | 4.3797 | met on the schematic |
| Differential trip level of one comparator after offset storage, nominal, read on a 0.001 V/us ramp | at least 297, at most 303 | 299.8 | mV | ff_hot | 299.8 | 299.96 | met on the schematic |
| Random error of one comparator's differential trip level after offset storage, read on a 0.001 V/us ramp | at most 2 | 0.67546 | mV | ff_hot, sigma of 30 samples | 0.47801 | 0.67546 | met on the schematic |
| Comparator delay from the crossing of its trip level to the first kit inverter's edge, input ramping at 0.16 V/us | at most 15 | 12.575 | ns | ff_hot | 11.74 | 12.575 | met on the schematic |
| Time after az falls until the comparator output stays low, with zero differential input | at most 40 | 3.6882 | ns | ff_hot | 2.2933 | 3.6882 | met on the schematic |
| Change of one comparator's trip level over a 3.2 ms idle after autozero, with static controls and gmin lowered, read twice on the same 0.001 V/us ramp | at least -2, at most 2 | -0.4961 | mV | ff_hot | -0.4961 | 0 | met on the schematic |
| Mean error of the rebuilt fold levels against the input at each fold's decision, range 2, after an autozero at +0.4 V | at least -3, at most 3 | 1.7443 | mV | ff_hot | 0.24946 | 1.7443 | met on the schematic |
| Model mean fold step from the up comparator's edge times on the rising ramp, range 2 | at least 297, at most 303 | 302 | mV | ff_hot | 299.99 | 302 | met on the schematic |

Signoff marks a row "on the schematic" when any cell of its bench is simulated from its schematic. Here that is the comparator and the kit's logic cells, while the OTA, CMFB and modulator are extracted.

The SNDR row is met on the model at every corner with the step calibration: 54.6 dB at tt, 54.3 dB at ss_cold and 53.6 dB at ff_hot. The model takes every block error at the limit of the row that holds it and runs 30 dies a corner, ten up/down differences from 0.3 % to 0.011 % with the trip levels 10 mV above the step and 10 and 2 mV below it. Every die calibrates, and the worst are those of 0.0134 % and 0.011 %, whose walks reach K_max = 2^14 with one full span. The same dies without calibration give 28.2 to 51.5 dB, and the ideal fold train through the same code gives 86.7 dB. Six rows miss and stay on the pending list. The uncalibrated up/down match misses the project's 0.02 % in both ranges, as the kT/C of the hold capacitors says it must. cal_error, the walk's d less the signal folds' d, misses its 0.004 % in both ranges at tt and ss_cold and in range 2 at ff_hot (0.010 % at worst, range 8 at ss_cold). The re-centre moves the range-2 window centre by 0.75 mV at ss_cold against 0.5 mV, and the drift of d over the longest calibration and the record reaches 0.019 % in range 8 at ff_hot against 0.004 %. The range-2 offset stretch row (1.06 mV against 1 mV) and the SNDR stretch row miss and gate nothing, and the range-8 offset stretch row is met.

![Folded output and count over one period of the sine](doc/sine_tt.png)

The plot is the sine bench at tt on the extracted core, from `signoff sim` of the sine bench on the tree of commit 9c83cc7, which `make sine` runs. It gave 92 folds, a span of 46 and 134.4 uW, as the CI run did.

The benches also print figures that no row binds. In the same CI run the ramp benches on the extracted core give a largest crossing-to-step latency of 62 to 71 ns over the twelve ramps, and the routed sequencer's cells take 16481 um2 at 41 % utilization. Each drawn block also has a configuration of its own (`signoff/colfold_ota.toml`, `colfold_cmfb.toml`, `colfold_modulator.toml`), where DRC, LVS and extraction pass and one row holds the block alone. The block rows below come from those configurations in the same CI run.

| Block row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| First-stage DC gain of the OTA, autozero levels held | 46 dB or more | 57.8 dB | ff_hot | extracted OTA |
| Output common mode less vcm at 0.3 V differential | -5 to 5 mV | -3.6 mV | ss_cold | extracted CMFB |
| Cin/Cf against 2 and 8, the worse range | -0.5 to 0.5 % | -0.0068 % | ff_hot | extracted modulator |

## Running it

You need these tools on your PATH, at these versions or later.

| Tool | Version | Use |
|---|---|---|
| ngspice | 45, with Verilator co-simulation (d_cosim) | Every bench |
| Verilator | 5.046 | The sequencer inside ngspice, the model, the logic bench and lint |
| Icarus Verilog | 13.0 | The sequencer's reset test |
| OpenROAD and Yosys, with OpenROAD-flow-scripts in `$FLOW_HOME` | 26Q2, 0.69 | The sequencer through the kit's stock flow on sky130hd |
| Magic | 8.3.629 | Device generators for the layout, extraction |
| Netgen | 1.5.321 | LVS |
| KLayout | 0.30.8 | DRC and the layout picture |
| Python | 3.11, with NumPy, SciPy and Matplotlib | Layout script, measurements, reconstruction, tests |
| sky130A kit | under `$PDK_ROOT` | Devices, models and rules |
| signoff | the project's sign-off tool | Judges every row |

`make` installs the Python packages that the project imports (`requirements.txt`) with pip. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

Run the main job, the whole channel on one period of a 20 kHz, 7.0 Vpp sine at gain 2 and the typical corner:

```
make sine
```

It prints the fold count, the span and the analog power, and writes `build/sine_tt.png` with the folded output and the count.

Run the tests, which build everything from source, run `signoff run` whole on each configuration in `signoff/`, print `signoff/pending` and run the project's own pytest tests:

```
make test
```

`.ci/run` took 51.5 minutes on 8 cores on a clean clone of 6b1223f on 2026-12-22 (make test 3092 s), and 370 CPU-minutes of user plus sys time, which it prints at its end. Both are over the project's budgets of 45 minutes and 240 CPU-minutes, and on a machine with 2 cores that CPU time alone would be about 185 minutes, over CI's 120-minute limit. The packet bench's 93 runs (one nominal and 30 mismatch samples at each corner) took 142 s each on average, 220 CPU-minutes in all, more than half the run. The three longest runs were the sine bench at tt (12.8 minutes), the stock flow (9.1 minutes) and model_sndr at one corner (6.4 minutes). The 3 us autozero of the packet, drift, re-centre and live-input autozero benches did not lengthen the run measurably. On the same machine the clean-clone run of 766dda9, with 1 us of autozero, took 52.8 minutes and 369 CPU-minutes, and its packet runs 145 s each. Nothing else ran on the machine during this run, while the run of 766dda9 shared its first 15 minutes with a sine bench run. The final clean-clone run, of 09d05e1, whose figures are the same to the last digit, took 49.1 minutes (make test 2943 s) and 352 CPU-minutes, with the same three longest runs (sine 11.8, flow 8.1 and model_sndr 5.8 minutes). This machine ran the sine bench, the stock flow and the packet runs 1.5 to 1.7 times slower than the machine that ran aa34383 in 33.6 minutes and 213 CPU-minutes on 2026-12-21 (7.7 minutes, 6.0 minutes and 90 s).

While you work on one bench, run it at one corner with `signoff sim signoff/colfold.toml BENCH --corner tt`. Longer runs stay outside CI. doc/crossings.md records the corner crossings, the common mode over 2000 folds and the whole calibration, and the datasheet the offset and power-up runs.

| Target | What it runs |
|---|---|
| `make crossings` | The shortest bench of each block at nine corner crossings: slow and hot, fast and hot at low supply, fast and cold at high supply, the skewed processes at both ends, and passives against transistors |
| `make common-mode` | 2000 folds at ss_cold and ff_hot, reading the summing-node common mode |
| `make calibration` | One whole calibration on transistors with the sequencer in co-simulation, at ff_hot on mismatch seed 18 |
| `make layout-plot` | The picture of the drawn core in doc/layout.png |
| `make offset` | The OTA's offset before and after autozero, 30 samples at each corner |
| `make power-up` | The offset after autozero from a fast power-up, for holds of az_in of 2, 3 and 4 us, 30 samples at each corner |
| `make datasheet-plots` | model_sndr at tt, then the rebuilt spectrum and SNDR against amplitude in doc/ |
| `make logic`, `make logic-reset`, `make flow` | The sequencer's logic bench, reset test and stock flow on their own |

## Using the channel

`ip/colfold_channel.spice` holds the analog channel, and `rtl/colfold_sequencer.sv` holds the logic that runs it. Supply the references, bias currents and a 50 MHz clock. Once the supplies, references and bias have all settled, hold az_in high for at least 3 us, and then apply the signal. Set the range pin before an autozero, never during a measurement.

After a power-up in which the supplies, references and bias rise together in 0.2 us, 2 us of autozero is not enough. The output common mode is then still up to 1.1 V from vcm when az opens, the comparators store their offsets at that common mode, and the fold levels move by tens of millivolts or a comparator never trips. These figures come from `make power-up` on the bench of commit 6b1223f, with the OTA, CMFB and modulator extracted and the comparator as its schematic. It runs that power-up on 30 mismatch samples at each corner and reads the input-referred offset after each hold of az_in, and the datasheet gives its results. The packet, drift, re-centre and live-input autozero benches hold autozero for 3 us. The gain, ramp, sine and overload benches still hold autozero for 2.0 to 2.4 us after their operating point, the comparator bench 0.62 us and the long fold run 1 us, so their figures come from a shorter autozero than this minimum. They report gain, folds, the window, overload and power rather than the offset or the match, and moving them needs a CI run of its own.

| Port of colfold_channel | Direction | Level | Use |
|---|---|---|---|
| vinp, vinn | in | vsensor/2 common mode, up to 7.2 Vpp differential | Sensor input, seen only by capacitor top plates |
| outp, outn | out | 0.5 V common mode, +-0.3 V differential | Folded output. Connect nothing else to outp and outn. The OTA's phase margin is met with the channel's own comparators as their only load |
| vcm, vthp, vthn, vpkh, vpkl | in | 0.50, 0.65, 0.35, 1.20, 0.30 V, each through 1 kOhm | References |
| ibias_ota, ibias_cmfb, ibias_up, ibias_dn | in | 2 uA drawn out of each | Bias, taken from vdda by a diode-connected PMOS |
| az_hold, cmp_hold, az, conp, conn, stp, rst, rng | in | vddd logic | Switch phases from the sequencer. az_hold holds the OTA's offset store and cmp_hold the comparators' |
| cmp_up, cmp_dn | out | vddd logic | Comparator decisions to the sequencer |
| vdda, vssa, vddd, vssd | supply | 1.62 to 1.98 V | Analog and digital supplies |

| Port of colfold_sequencer | Direction | Use |
|---|---|---|
| clk, rst_n | in | 50 MHz clock, and a reset that asserts at once and is released on the second clock edge after rst_n rises, through the sequencer's own synchroniser |
| az_in | in | Autozero request, synchronised inside |
| rng_in | in | Range: 0 for gain 2, 1 for gain 8, taken while az is high |
| cal_in | in | Calibration enable, taken while az is high |
| cal_limit[1:0] | in | Longest calibration K_max = 2^(13 + cal_limit) pairs, taken while az is high |
| cmp_up, cmp_dn | in | Comparator decisions |
| az_hold, cmp_hold, az, conp, conn, stp, rst, rng | out | Switch phases |
| fold_valid | out | One clock high at each fold's decision |
| fold_up | out | Direction of the last fold |
| overload | out | Both comparators high, or the input outrunning the folds; held until the next autozero |
| count[15:0] | out | Up folds less down folds since autozero, two's complement |
| stamp[23:0] | out | Clock count at the last decision, modulo 2^24 |
| stamp_wrap | out | One clock high each time the clock count wraps to zero, every 2^24 clocks |
| cal_busy | out | High from an autozero with the calibration on until the calibration has ended. Hold the input at its autozero level until it falls |
| cal_valid | out | A calibration result is held, until the next autozero |
| cal_void | out | The calibration was voided, held until the next autozero |
| cal_up | out | Direction of the result: 1 when the walk rose (d < 0), 0 when it fell (d > 0) |
| cal_count[16:0] | out | K, the pairs of one full span |

A fold is decided on the second clock edge after a comparator rises. The packet stays in reset between folds, and the decision edge opens its reset. One clock later the crossbar connects and the bottom plates step for seven clocks, then the packet is isolated for one clock, reset for two and settled for two, so a fold takes thirteen clocks. By this timing alone, not by a simulation, that allows 1.15 V/us at the output, against the 0.9 V/us of a full-scale 20 kHz sine. An up fold leaving count n marks the input level n x 0.3 V / G when threshold and step are both 0.3 V.

Autozero stores the input present when az opens as the zero of every later fold level. If you autozero with the sensor away from zero, for example to clear overload, the count then measures the input relative to that level. Apply a zero or known input while az is high, or give the reconstruction the input that was present. The stamp wraps every 2^24 clocks (0.336 s). Record each stamp_wrap pulse beside the folds, after any fold of the same clock, and the reconstruction unwraps the stamps however long the gap between folds.

### Step calibration

Every fold adds the same error charge, whatever its direction, so the up step s_up and the down step s_dn differ by a small d, and over the 1536 folds of a 16-period record that difference piles up in the rebuilt signal. Part of d is the kT/C that the OTA's hold capacitors sample at every autozero, so no fixed trim holds it. The sequencer therefore measures d after every autozero when you set cal_in high while az_in is high.

Hold the input at its autozero level until cal_busy falls. After az opens, the sequencer forces pairs of packets, an up packet then a down packet, with the normal fold phases. Each pair moves the output by -d. The down comparator is read between the two packets and the up comparator after the pair, and each trip adds one packet of its own direction, so the output stays near the trip levels. The number of pairs K between two trips of the same comparator gives d = s / K. The first, partial span is not counted, and where K_max leaves room a second span must agree with the first. Then az closes again for 51 clocks with the OTA's az_hold low, so the output returns to zero while the stored offset, and with it d, stays as measured. The comparators store their own offsets again in that time (cmp_hold), because their hold starts afresh there. cal_busy falls as az opens, and the channel folds from count 0.

The walk reads each comparator many times near its level, where the output noise and each packet's kT/C charge make it read high and low in turn for many pairs when d is small. Where the step s exceeds the trip level T, the extra packet after a trip also lands the output up to 2 (s - T) past the other comparator's level, and that comparator reads high for about 2 (s - T) / |d| pairs until d takes the output back. The sequencer therefore counts reads in runs.

| Rule | Reads |
|---|---|
| A comparator arms, at the start and after every trip or nudge | 16 low reads running |
| The walk's first trip, which ends the partial span | 16 high reads running of an armed comparator. The span after it counts from the first of them |
| Each later trip of the first trip's comparator, which ends a span | Its first high read once armed |
| A trip of the other comparator | 16 high reads running while armed |
| A nudge, one uncounted packet of the comparator's own direction, before the first trip only | 16 high reads running while disarmed |

The walk starts at zero output, which lies outside the range between the trip levels where the step exceeds them, and the nudges bring it into that range for either sign of d. Two spans agree when they differ by no more than the tolerance in the table below, which is about four sigma of the difference that the packets' kT/C charge gives two spans. Two spans that agree give their mean, rounded, and at K_max a walk keeps its first full span if it has one.

| First span K | Tolerance, pairs |
|---|---|
| under 512 | 1 + K/16 |
| 512 to 2047 | 1 + K/8 |
| 2048 to 8191 | 1 + K/4 |
| 8192 to 32767 | 1 + K/2 |
| 32768 and more | 1 + K |

| Outcome | cal_valid | cal_void | Cause |
|---|---|---|---|
| Result | 1 | 0 | Two full spans that agree, or one full span where K_max leaves no room for a second |
| No result | 0 | 0 | A trip of the other comparator before the first full span (the walk turned back), or no full span within K_max pairs |
| Void | 0 | 1 | Both comparators high at one read, a trip of the other comparator after a full span, two spans that disagree, or an az_in request during the walk |

A walk of P pairs with X extra packets takes 3 + 13 (2P + X) clocks. A result needs the partial span and up to two full spans, about 3K pairs or 78K clocks. The partial span is at most about K pairs, so every die whose |d| is above 2 s / K_max has room for a full span and calibrates, and a die under that may get no result and then keeps its d. The table gives the longest calibration at each setting and that least |d|, from the sequencer's timing. In the model's SNDR runs at K_max = 2^14 every die calibrates at each corner, whether its step lies above or below its trip level, and so do the dies just under that least |d|.

| cal_limit | K_max | Longest calibration | Least |d| sure of a result |
|---|---|---|---|
| 0 | 8192 | 4.3 ms | 0.024 % |
| 1 | 16384 | 8.5 ms | 0.012 % |
| 2 | 32768 | 17 ms | 0.006 % |
| 3 | 65536 | 34 ms | 0.003 % |

Write the result into the record as its cal line, and the reconstruction uses it.

## Rebuilding the signal

`colfold.reconstruct` rebuilds the input from a fold record. A record is a text file that lists the stamp period, the differential input present when az opened, and every fold and stamp wrap in the order they happened.

```
clock 2e-08
zero 0.0
cal 412 down
fold 1532 1 up
fold 1689 2 up
wrap
fold 203 1 down
```

| Line | Meaning |
|---|---|
| `clock T` | Stamp period in seconds, 20 ns at 50 MHz |
| `zero V` | Differential input in volts when az opened, the zero of every level |
| `cal K up`, `cal K down` or `cal none` | The calibration's result, at most one line, before the first fold. `down` gives d = +s / K and `up` gives d = -s / K |
| `fold STAMP COUNT up` or `down` | A fold: its stamp (0 to 2^24 - 1), the count it leaves and its direction |
| `wrap` | One stamp_wrap pulse, written after any fold of the same clock |
| `# ...` | A comment |

An up fold takes the step s_up = s + d / 2 and a down fold s_dn = s - d / 2, where s is the fold step and d comes from the cal line (zero with `cal none` or without the line). An up fold marks the input at zero + (F + T_up) / G, where F is the sum of the signed steps of the folds before it, and a down fold marks zero + (F - T_dn) / G, where T_up and T_dn are the trip levels at the output. With d = 0 and T = s = 0.3 V an up fold that leaves count n marks zero + n x 0.3 V / G. A cubic spline through the levels at their unwrapped times gives the input at any time. Rebuild 4096 points of a record at gain 2 with

```
python3 -m colfold.reconstruct fold.rec --gain 2 --points 4096 --out rebuilt.txt
```

Give `--step`, `--trip-up` and `--trip-down` if you have measured your part's own values, and `--ignore-cal` to rebuild without the cal line. A record whose counts do not step by one in the direction of each fold, or whose time runs backwards once unwrapped, is refused with the line at fault.

## Layout of the core

`layout/core.py` draws the three cells with gdstk, placing devices that Magic's generators write. Main and auxiliary pairs are cross-quads with dummies, the unit capacitors form one interdigitated array with a ring of dummies, and the summing-node tracks are shielded from the input and output tracks.

| Cell | Size | Area |
|---|---|---|
| colfold_ota | 169.3 um x 233.2 um | 39471 um2 |
| colfold_cmfb | 67.5 um x 116.5 um | 7867 um2 |
| colfold_modulator | 215.5 um x 161.0 um | 34682 um2 |

The sizes are those that `make layout` prints, and the areas are the figures that the block configurations report for the drawn cells in the CI run of 6b1223f.

![The drawn modulator, OTA and CMFB, left to right](doc/layout.png)

## Layout of the repository

| Folder | Content |
|---|---|
| `ip/` | One SPICE subcircuit a block, and `colfold_channel.spice`, which joins them with the kit cells that drive the switches |
| `rtl/` | The fold sequencer in SystemVerilog and its co-simulation wrapper |
| `model/` | The real-number model of the channel and the Verilator harness that runs it with the sequencer |
| `flow/` | The script, configuration and constraints that take the sequencer through the stock OpenROAD flow |
| `layout/` | The layout script of the core and its picture script |
| `benches/` | ngspice decks for every transistor row, their shared fixture, and the logic bench and reset test in `benches/logic/` |
| `colfold/` | Python: gm/ID tables, the sine stimulus, the bench measurements, the model benches, the reconstruction and plots |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `crossings/` | The configuration of the corner crossings, outside CI |
| `doc/` | The datasheet, the design review table, the design notes and the crossings record |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
