# Colfold datasheet

Colfold is a folding delta amplifier for SKY130. It takes a differential signal of up to 7.2 Vpp at 2.5 V common mode from a 5 V sensor die and gives it to a 1.8 V core as a stream of time-stamped folds. A capacitive-feedback amplifier with a gain of 2 or 8 drives a window comparator. Each time the output reaches +0.3 V or -0.3 V, a reference-charge packet returns it to the centre, and the 50 MHz sequencer counts and stamps the fold. You rebuild the input from the folds with `colfold.reconstruct`, which draws a cubic spline through the fold levels.

Every figure below names the run that made it and says whether it comes from the extracted layout, the schematic or the model. "CI run" means the `signoff run signoff/colfold.toml` that `.ci/run` made on a clean clone of commit 6b1223f on 2026-12-22. In that run the OTA, the CMFB and the modulator are extracted from their layout, and the comparator and the kit's logic cells are schematics. Signoff marks such a row "on the schematic" because one of its cells is a schematic. The model takes its parameters from block decks on the same netlists at the same corner.

## Operating conditions

| Condition | Typical (tt) | Slow (ss_cold) | Fast (ff_hot) |
|---|---|---|---|
| Process | tt | ss | ff |
| Supply vdda and vddd | 1.80 V | 1.62 V | 1.98 V |
| Temperature | 27 C | -40 C | 85 C |
| Sensor supply (input common mode is half of it) | 5.0 V | 4.5 V | 5.5 V |
| Clock | 50 MHz | 50 MHz | 50 MHz |

## Ranges

You select the range with rng_in while az_in is high. The range is latched at autozero and holds until the next one.

| Quantity | Range 2 (rng_in = 0) | Range 8 (rng_in = 1) |
|---|---|---|
| Full-scale differential input | 7.2 Vpp | 1.8 Vpp |
| Closed-loop gain, nominal | 2 | 8 |
| Input step of one fold | 150 mV | 37.5 mV |
| Folds in a full-scale period | 96 | 96 |
| Fastest input slope the folds follow (0.3 V in thirteen clocks, over the gain) | 0.58 V/us | 0.14 V/us |

A fold takes thirteen clocks, so by the sequencer's timing alone the output can move 0.3 V every 260 ns, 1.15 V/us. A full-scale 20 kHz sine needs 0.9 V/us at the output. A faster input raises overload.

## Performance on transistors

The worst figure over the three corners, with the corner where it falls. Mismatch figures are |mean| + 3 sigma of 30 fixed-seed samples at each corner.

| Quantity | Range 2 | Range 8 | Limit | Source |
|---|---|---|---|---|
| Closed-loop gain | 1.9996 (ff_hot) | 7.9967 (ff_hot) | within 1 % | CI run, extracted core |
| Offset after autozero, input-referred | 1.06 mV (ss_cold) | -0.73 mV (tt) | 3 mV (1 mV stretch) | CI run, packet bench |
| Up step against down step, without calibration | -0.037 % (ss_cold) | 0.050 % (ss_cold) | 0.3 % (0.02 % for the 16-period record) | CI run, packet bench |
| Walk's up/down difference less the signal folds' (cal_error) | -0.0096 % (ss_cold) | -0.0101 % (ss_cold) | 0.004 % | CI run, packet bench |
| Mean fold step at the output, over the samples | 299.1 to 302.6 mV | 298.4 to 301.5 mV | 297 to 303 mV | CI run, packet bench |
| Mean trip level less the step (backlash) | 7.3 mV (ss_cold) | 8.0 mV (ss_cold) | 10 mV | CI run, packet bench |
| Up trip level less the down trip level | 4.4 mV (ss_cold) | 4.4 mV (ss_cold) | 12 mV | CI run, packet bench |
| Input-referred noise, 312.5 Hz to 20 kHz | 47.1 uV (ff_hot) | 30.8 uV (ff_hot) | 50 uV | CI run, estimate from .noise |
| Largest output on the 6.5-step ramps | 330.8 mV (ff_hot) | 327.9 mV (ff_hot) | 350 mV | CI run, ramp benches |
| OTA phase margin | 63.9 degrees (ff_hot) | 81.0 degrees (ff_hot) | 60 degrees | CI run, extracted core |

| Quantity | Value | Limit | Source |
|---|---|---|---|
| Analog supply power while folding, bias included | 134.5 uW at tt | 500 uW | CI run, sine bench |
| Folds in one period of a 20 kHz, 7.0 Vpp sine at gain 2 | 92, span 46 | exactly 92 | CI run, sine bench |
| Comparator delay at 0.16 V/us | 12.6 ns (ff_hot) | 15 ns | CI run, comparator bench, schematic |
| Comparator trip level error, sigma | 0.68 mV (ff_hot, 30 samples) | 2 mV | CI run, comparator bench, schematic |
| Offset error of an autozero at a live input (+0.4 V) | 1.74 mV (ff_hot) | 3 mV | CI run, autozero_live bench |

### Offset before and after autozero

Autozero stores the amplifier's offset on its auxiliary port and each comparator's offset on its input capacitors. The OTA alone, held in unity feedback at DC, shows the offset that the store removes.

| Corner | OTA offset before autozero | OTA offset after autozero | Samples with a figure |
|---|---|---|---|
| tt | 14.9 mV | 0.055 mV | 29 of 30 |
| ss_cold | 15.0 mV | 0.054 mV | 26 of 30 |
| ff_hot | 15.3 mV | 0.066 mV | 28 of 30 |

These come from `make offset` (the offset_raw bench, |mean| + 3 sigma, extracted OTA and CMFB), run outside CI on the bench of commit 21c7866. The bench holds the OTA in unity differential feedback with its inputs' common mode at vcm. The samples without a figure stopped on the kit resistor's overflow or settled with the output common mode more than 50 mV from vcm. The channel's own offset after autozero, which adds the comparators' residue and the switch charge, is the packet bench's figure in the table above.

### Autozero after power-up

Autozero stores the offsets at the output common mode present when az opens, so the common-mode loop must settle first. Once the supplies, references and bias have all settled, hold az_in high for at least 3 us. After 2 us the channel fails the offset row.

The power-up bench raises the supplies, references, bias and inputs together from 0 V in 0.2 us. az closes three clocks after they settle, as the sequencer closes it when az_in is already high, and opens after each hold of az_in as the sequencer opens it. The bench then reads the input-referred offset as the packet bench does, from the rest level and both comparators' trip levels on a 0.6 V/us output ramp.

| Hold of az_in after the settle | tt, range 2 and 8 | ss_cold, range 2 and 8 | ff_hot, range 2 and 8 |
|---|---|---|---|
| 2 us | 11.2 and 2.62 mV, 10 range-8 samples without a trip | 60.8 and 13.8 mV, 8 range-8 samples without a trip | 6.83 and 3.09 mV, 1 range-2 and 14 range-8 samples without a trip |
| 3 us | 0.62 and 0.81 mV | 1.06 and 0.76 mV | 2.49 and 0.82 mV |
| 4 us | 0.60 and 0.81 mV | 1.03 and 0.69 mV | 0.70 and 0.78 mV |

These are |mean| + 3 sigma of 30 fixed-seed samples at each corner, against the 3 mV of the offset row, from `make power-up` on the bench of commit 6b1223f, with the OTA, CMFB and modulator extracted and the comparator as its schematic. Where a comparator never tripped on its ramp, the figure covers the samples that did, and the hold fails. As az opens the output common mode is up to 1.1 V from vcm after 2 us. After 3 us it is within 79 mV at tt and ss_cold but still up to 0.46 V away on some samples at ff_hot, where the offset nonetheless meets the row. After 4 us it is within 56 mV at every corner. The packet, drift, re-centre and live-input autozero benches hold autozero for the same 3 us.

## Step calibration

Every fold adds the same error charge whatever its direction, so the up step and the down step differ by d, and over the 1536 folds of a 16-period record the difference piles up in the rebuilt signal. Part of d is the kT/C of the OTA's hold capacitors, sampled anew at each autozero, so the sequencer measures d after every autozero and the reconstruction takes it from the record's cal line. The README describes the walk and its outcomes.

To calibrate, set cal_in and cal_limit while az_in is high, hold the input at its autozero level until cal_busy falls, and then write cal_count and cal_up into the record as `cal K up` or `cal K down`, or `cal none` when cal_valid is low. A voided calibration (cal_void) tells you that the input moved or overloaded during the walk. Autozero again.

| cal_limit | K_max | Longest calibration | Least |d| sure of a result |
|---|---|---|---|
| 0 | 8192 | 4.3 ms | 0.024 % |
| 1 | 16384 | 8.5 ms | 0.012 % |
| 2 | 32768 | 17 ms | 0.006 % |
| 3 | 65536 | 34 ms | 0.003 % |

The times follow from the sequencer's timing: a pair of packets takes 26 clocks, and a result needs the first partial span and up to two full spans of K = s / |d| pairs. The partial span is at most about K pairs, so every |d| above 2 s / K_max has room for a full span, and a smaller one may get no result. A d of 0.3 % calibrates in 0.52 to 0.55 ms on the model in the CI run.

### SNDR on the model

The model (model/colfold_model.sv) runs with the real sequencer in Verilator, calibration included. At each corner model_sndr runs the gain, packet, noise and capacitance decks on the extracted core, and takes every block error at the limit of the row that holds it, with the sign that hurts most. The up/down difference d is 0.3 % (the specification's limit), 0.1 %, 0.03 %, 0.0134 % and 0.011 % (just above and just under the calibration's resolution at K_max = 2^14), each with both signs. Each d runs three times, with the mean trip level 10 mV above the step (the backlash row's limit), 10 mV below it, and 2 mV below it as on the nominal die, 30 dies a corner. The mean step is 303 mV, trip difference 12 mV, cal_error 0.004 %, the drift of d 0.004 % and the window-centre drift 1 mV over the idle, and the comparator delay 15 ns. Each packet's charge reaches the output after a dead time and then settles with a time constant, both from the packet deck's times to 1 - 1/e and 1 - 1/e^3 of a fold on the extracted core at the corner (34.1 and 17.5 ns at tt in range 2). Over the packet bench's 93 runs in the CI run, nominal and mismatch samples at the three corners, range 2 gives dead times of 32.3 to 36.1 ns and time constants of 11.9 to 23.6 ns, so each fold is within 0.07 % of its step at the next walk decision, about 208 ns after the connect edge. The in-band noise is 50 uV, the noise row's limit, spread to a first-order corner of 1.1 to 1.9 MHz that the noise bench's wideband figure gives. Each packet adds a random kT/C charge of 30 to 33 aC (0.027 to 0.040 % of a step), from the packet capacitance that the capacitance deck reads from the extracted modulator. The input is a full-scale 5 kHz sine at gain 2 for 16 periods.

| Corner | SNDR in 20 kHz, worst die | Its d and trip level less step | Same dies without calibration | Worst calibrated match residual | Straight line removed | Ideal fold train |
|---|---|---|---|---|---|---|
| tt | 54.6 dB | +0.0134 %, -10 mV, K = 6329 | 28.2 to 51.5 dB | -0.016 % | 63.2 to 71.2 dB | 86.7 dB |
| ss_cold | 54.3 dB | +0.0134 %, -10 mV, K = 6282 | 28.2 to 51.4 dB | -0.016 % | 64.0 to 72.0 dB | 86.7 dB |
| ff_hot | 53.6 dB | -0.011 %, -2 mV, K = 9649 | 28.3 to 51.4 dB | -0.018 % | 62.4 to 70.9 dB | 86.7 dB |

All from the CI run. The specification asks for 48 dB (56 dB stretch). All 90 dies calibrate, whether the step lies above or below the trip level, and give 53.6 to 63.6 dB with a residual of 0.007 to 0.018 % of the step. The worst are the dies of 0.0134 % and 0.011 %, whose walks reach K_max with one full span, so their K carries the noise of a single span. Without calibration the same dies give 28 dB at 0.3 % and 37 dB at 0.1 %. cal_error is not met yet (see above), and the model takes it at its row's limit.

The model's mean fold step agrees with the transistors' step, taken from the up comparator's edge times on the rising ramps, within 0.111 % (tt) (limit 1 %) in the CI run.

![Rebuilt spectrum of a full-scale 5 kHz sine on the model](spectrum_tt.png)

The spectrum shows the worst die of a model_sndr run at tt made outside CI before the CI run, on the sources of commit 1cc51ac but for comments, whose 30 dies gave the same SNDR as the CI run, beside the ideal fold train of the same input through the same code.

![SNDR against amplitude](sndr_amplitude_tt.png)

SNDR against amplitude comes from the same run's worst die, calibration included, rerun by `python3 -m colfold.datasheet` at each level, beside the ideal fold train. It is 52.3 to 56.0 dB from -10 dB of full scale up, 43.8 dB at -14 dB and 37.6 dB at -20 dB. Below -21.6 dB of full scale (0.15 V of amplitude at gain 2) the output never reaches a trip level, so the channel gives no fold and there is nothing to rebuild. The ideal train moves between about 57 and 88 dB above -10 dB of full scale, because its figure depends on where the sine's peak falls against the trip levels.

### Hold time

The drift bench holds the controls static for the longest calibration (34.08 ms at K_max = 2^16), a re-centre and the 3.2 ms record, 37.3 ms in all, with a forced pair at each end. In the CI run the window centre moved by -0.44, -0.75 and +0.50 mV in range 2 and -0.11, -0.19 and +0.30 mV in range 8 at tt, ss_cold and ff_hot, against 1 mV. At tt and ss_cold these equal the re-centre bench's own step within 0.01 mV, so the leakage over the 37.3 ms adds little there. At ff_hot the re-centre bench's step is -0.35 and -0.09 mV, so the 37.3 ms hold adds about +0.85 and +0.39 mV. The up/down difference d drifted by 0.0009, 0.0014 and -0.0002 % in range 2 and 0.0002, 0.0011 and 0.0194 % in range 8.

| Corner | Longest interval between autozeros, range 2 | Range 8 |
|---|---|---|
| tt | 37.3 ms, rows met | 37.3 ms, rows met |
| ss_cold | 37.3 ms, rows met | 37.3 ms, rows met |
| ff_hot | 37.3 ms, rows met | 7.7 ms, by linear scaling |

At ff_hot in range 8, d drifts to the 0.004 % budget after about 7.7 ms if the drift is linear, which the bench did not check. There, use cal_limit 0 (4.3 ms) with the 3.2 ms record, or autozero more often. The comparators store again at the re-centre, so their own hold starts there.

## Folded output

![Folded output and count over one period of a 20 kHz sine](sine_tt.png)

The plot is the sine bench at tt from `signoff sim` on the extracted core on the tree of commit 9c83cc7, which `make sine` runs. It gave 92 folds, a span of 46 and 134.4 uW, as the CI run did.

## Area

| Cell | Size | Area |
|---|---|---|
| colfold_ota | 169.3 um x 233.2 um | 39471 um2 |
| colfold_cmfb | 67.5 um x 116.5 um | 7867 um2 |
| colfold_modulator | 215.5 um x 161.0 um | 34682 um2 |
| colfold_sequencer, routed on sky130_fd_sc_hd | cells of 16481 um2 at 41 % utilization | |

The analog sizes are those that `make layout` prints, the areas are the figures that the block configurations report for the drawn cells, and the sequencer's come from the flow's final report, both in the CI run of 6b1223f.

The three analog cells are drawn by `make layout`, and DRC, LVS and extraction pass in their own configurations in the CI run. The comparator is not drawn. The sequencer goes through the kit's stock OpenROAD flow, which routes it with no violation and leaves 0.27 ns of setup slack and 0.093 ns of hold slack at the slow and fast corners with a 5 % derate, in the CI run. The calibration's counters and comparisons took the setup slack from 8.04 ns down to 0.27 ns.

![The drawn modulator, OTA and CMFB, left to right](layout.png)

## Rebuilding the signal

The README describes the fold record and the reconstruction's command line. Record every stamp_wrap pulse beside the folds, and the calibration's result as the record's cal line, and give the reconstruction the differential input that was present when az opened, because that input is the zero of every fold level.
