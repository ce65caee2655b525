# Colfold datasheet

Colfold is a folding delta amplifier for SKY130. It takes a differential signal of up to 7.2 Vpp at 2.5 V common mode from a 5 V sensor die and gives it to a 1.8 V core as a stream of time-stamped folds. A capacitive-feedback amplifier with a gain of 2 or 8 drives a window comparator. Each time the output reaches +0.3 V or -0.3 V, a reference-charge packet returns it to the centre, and the 50 MHz sequencer counts and stamps the fold. You rebuild the input from the folds with `colfold.reconstruct`, which draws a cubic spline through the fold levels.

Every figure below names the run that made it and says whether it comes from the extracted layout, the schematic or the model. "CI run" means the `signoff run signoff/colfold.toml` that `.ci/run` made on a clean clone of commit 28b146a on 2026-12-21. In that run the OTA, the CMFB and the modulator are extracted from their layout, and the comparator and the kit's logic cells are schematics. Signoff marks such a row "on the schematic" because one of its cells is a schematic. The model takes its parameters from block decks on the same netlists at the same corner.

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
| Offset after autozero, input-referred | -2.45 mV (ff_hot) | 1.78 mV (ff_hot) | 3 mV (1 mV stretch) | CI run, packet bench |
| Up step against down step | 0.214 % (ff_hot) | 0.135 % (ff_hot) | 0.3 % (0.02 % for the 16-period record) | CI run, packet bench |
| Mean fold step at the output | 299.9 to 301.9 mV | 298.9 to 301.0 mV | 297 to 303 mV | CI run, packet bench |
| Input-referred noise, 312.5 Hz to 20 kHz | 47.1 uV (ff_hot) | 30.8 uV (ff_hot) | 50 uV | CI run, estimate from .noise |
| Window-centre drift over a 3.2 ms idle | 0.47 mV (ff_hot) | 0.14 mV (ff_hot) | 1 mV | CI run, drift bench |
| Largest output on the 6.5-step ramps | 330.8 mV (ff_hot) | 327.9 mV (ff_hot) | 350 mV | CI run, ramp benches |
| OTA phase margin | 63.9 degrees (ff_hot) | 81.0 degrees (ff_hot) | 60 degrees | CI run, extracted core |

| Quantity | Value | Limit | Source |
|---|---|---|---|
| Analog supply power while folding, bias included | 134.4 uW at tt | 500 uW | CI run, sine bench |
| Folds in one period of a 20 kHz, 7.0 Vpp sine at gain 2 | 92, span 46 | exactly 92 | CI run, sine bench |
| Comparator delay at 0.16 V/us | 12.6 ns (ff_hot) | 15 ns | CI run, comparator bench, schematic |
| Comparator trip level error, sigma | 0.68 mV (ff_hot, 30 samples) | 2 mV | CI run, comparator bench, schematic |
| Offset error of an autozero at a live input (+0.4 V) | 1.74 mV (ff_hot) | 3 mV | CI run, autozero_live bench |

### Offset before and after autozero

Autozero stores the amplifier's offset on its auxiliary port and each comparator's offset on its input capacitors. The OTA alone, held in unity feedback at DC, shows the offset that the store removes.

| Corner | OTA offset before autozero | OTA offset after autozero | Samples with a figure |
|---|---|---|---|
| tt | 14.8 mV | 0.033 mV | 28 of 30 |
| ff_hot | 15.2 mV | 0.039 mV | 30 of 30 |

These come from `make offset` (the offset_raw bench, |mean| + 3 sigma, extracted OTA and CMFB), run outside CI on this tree before the CI run. At ss_cold the bench found an operating point in only 5 of 30 samples, so it gives no figure there. The channel's own offset after autozero, which adds the comparators' residue and the switch charge, is the packet bench's figure in the table above.

## SNDR on the model

The model (model/colfold_model.sv) runs with the real sequencer in Verilator. At each corner the model_sndr bench runs the gain, packet, comparator, noise and drift decks on the extracted core, and 30 mismatch samples of the packet bench's range-2 folds. It gives each of four errors (up/down match, mean step, backlash and trip difference) its |mean| + 3 sigma and the sign that hurts most, and drives the model with a full-scale 5 kHz sine at gain 2 for 16 periods. The reconstruction uses the nominal T = s = 0.3 V and G = 2, as you would without calibration.

| Corner | SNDR in 20 kHz | Straight-line drift removed | Own T and s in the reconstruction | Ideal fold train, same code | Worst-sample up/down match |
|---|---|---|---|---|---|
| tt | 43.4 dB | 69.4 dB | 43.4 dB | 86.7 dB | 0.158 mV (0.053 %) |
| ss_cold | 35.7 dB | 66.7 dB | 35.8 dB | 86.7 dB | 0.385 mV (0.128 %) |
| ff_hot | 31.2 dB | 67.9 dB | 31.2 dB | 86.7 dB | 0.645 mV (0.215 %) |

The specification asks for 48 dB (56 dB stretch). The model misses it at every corner, because the up/down step mismatch of the worst sample accumulates over the 1536 folds of the record into a straight line in the rebuilt signal. The row stays on the pending list with the match row. With the line removed, as a DC servo in your back end would, the figure rises by about 25 dB.

The model's mean fold step agrees with the transistors' step, taken from the up comparator's edge times on the rising ramps, within 0.124 % (tt) (limit 1 %) in the CI run.

![Rebuilt spectrum of a full-scale 5 kHz sine on the model](spectrum_tt.png)

The spectrum shows the worst sign choice of the model_sndr run at tt in the CI run, beside the ideal fold train of the same input through the same code. The skirt around DC is the accumulated up/down mismatch.

![SNDR against input amplitude](sndr_amplitude_tt.png)

SNDR against amplitude comes from the same run's worst-sample parameters, rerun by `python3 -m colfold.datasheet` at each level, beside the ideal fold train. Below about -22 dB of full scale the gain-2 output never reaches a trip level, so there is no fold to rebuild from. The ideal train moves between about 57 and 87 dB above -10 dB of full scale, because its figure depends on where the sine's peak falls against the trip levels. At exactly full scale the peak lands on a trip level and a fold falls on every peak.

## Folded output

![Folded output and count over one period of a 20 kHz sine](sine_tt.png)

The plot is the sine bench at tt from `make sine` (signoff sim on the extracted core) on this tree before the CI run. It gave 92 folds, a span of 46 and 134.4 uW, as in the CI run.

## Area

| Cell | Size | Area |
|---|---|---|
| colfold_ota | 169.3 um x 233.2 um | 39471 um2 |
| colfold_cmfb | 67.5 um x 116.5 um | 7867 um2 |
| colfold_modulator | 215.5 um x 161.0 um | 34682 um2 |
| colfold_sequencer, routed on sky130_fd_sc_hd | 538 cells, 5056 um2 on a die of 11904 um2 | |

The analog sizes are those that `make layout` prints, the areas are the figures that the block configurations report for the drawn cells, and the sequencer's come from the flow's final report, both in the CI run.

The three analog cells are drawn by `make layout`, and DRC, LVS and extraction pass in their own configurations in the CI run. The comparator is not drawn. The sequencer goes through the kit's stock OpenROAD flow, which routes it with no violation and leaves 8.04 ns of setup slack and 0.16 ns of hold slack at the slow and fast corners with a 5 % derate, in the CI run.

![The drawn modulator, OTA and CMFB, left to right](layout.png)

## Rebuilding the signal

The README describes the fold record and the reconstruction's command line. Record every stamp_wrap pulse beside the folds, and give the reconstruction the differential input that was present when az opened, because that input is the zero of every fold level.
