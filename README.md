# Colfold

Colfold is an open SKY130 IP block for sensor-interface chips. It is a folding delta amplifier with time-based reconstruction. It lets a 1.8 V core digitise a 7.2 Vpp differential signal at 2.5 V common mode from a 5 V sensor die, four times its own supply, without an attenuator.

A capacitive-feedback amplifier holds a gain of 2 or 8, set by the range pin. Each time its differential output reaches +0.3 V or -0.3 V, a reference-charge packet removes charge equal to the feedback capacitor times 0.3 V and returns the output to the centre. The output therefore stays in a 0.6 V window. A sequencer clocked at 50 MHz counts the folds and stamps each one, and the signal is rebuilt by cubic-spline interpolation through the time-stamped fold levels. Each fold marks an input step of 0.3 V divided by the gain.

```
            Cin (12 or 48 Cu)                 Cf (6 Cu), crossed
 vinp --||-- sump (OTA inp) ---------------||--------- outn --> comparator down (outn > vwin) --+
                 |  packet Ca, Cb                                                               +--> sequencer --> count, stamp
 vinn --||-- sumn (OTA inn) ---------------||--------- outp --> comparator up   (outp > vwin) --+         |
                 OTA with aux autozero pair, CMFB holds (outp + outn)/2 at vcm     switch phases <---------+
```

## Results

All figures below come from the schematic (no layout is drawn yet), in the run `signoff run signoff/colfold.toml` made by `make test` on 2026-12-20. Mismatch figures are |mean| + 3 sigma of 30 fixed-seed samples at each of the three corners, and the worst corner is shown. Nothing comes from the model yet, because the model is not built. The verdict of that run is SIGNOFF OPEN: every row that misses is on the pending list (`signoff/pending`).

| Row | Limit | Value | Corner | Source | Status |
|---|---|---|---|---|---|
| Folds on the 6.5-step ramps, gain 2 and 8, up and down | 6 | 6 | tt, ss_cold, ff_hot | schematic | met |
| Window on the ramps | 350 mV or less | 324 to 327 mV | tt, ss_cold, ff_hot | schematic | met |
| Closed-loop gain, range 2 | 1.98 to 2.02 | 1.9998 to 1.9999 | tt, ss_cold, ff_hot | schematic | met |
| Closed-loop gain, range 8 | 7.92 to 8.08 | 7.998 to 7.999 | tt, ss_cold, ff_hot | schematic | met |
| Offset after autozero, range 2 | 3 mV | 17.6 mV | ff_hot | schematic, mismatch | pending |
| Offset after autozero, range 8 | 3 mV | 3.9 mV | ff_hot | schematic, mismatch | pending |
| Offset, stretch (1 mV) | 1 mV | 17.6 and 3.9 mV | ff_hot | schematic, mismatch | not met |
| Up/down step match, range 2 | 0.3 % | 0.060 % | ff_hot | schematic, mismatch | met |
| Up/down step match, range 8 | 0.3 % | 0.064 % | ff_hot | schematic, mismatch | met |
| Phase margin, range 2 | 60 deg or more | 80.4 deg | ff_hot | schematic | met |
| Phase margin, range 8 | 60 deg or more | 87.9 deg | ff_hot | schematic | met |
| Common-mode loop phase margin | 45 deg or more | 58.5 deg | ff_hot | schematic | met |
| Autozero loop phase margin | 45 deg or more | 87.7 deg | ss_cold | schematic | met |
| Output common mode 10 us after a supply ramp | 20 mV or less | 1.5 mV | ss_cold | schematic | met |
| Folds in one period of a 20 kHz, 7.0 Vpp sine, gain 2 | 92 | 92 | tt | schematic | met |
| Span of the count in that period | 46 | 46 | tt | schematic | met |
| Analog supply power while folding | 500 uW or less | 150.3 uW | tt | schematic | met |
| SNDR on the model (and 56 dB stretch) | 48 dB | not measured | | model | pending, model not built |
| Model step against transistor step | 1 % | not measured | | model | pending, model not built |
| Sequencer bench, reset test, flow | 0 failures, 0 unknown, 0 violations, slack 0 ns or more | not measured | | | pending, not built |

![Folded output and count over one period of the sine](doc/sine_tt.png)

The plot shows the sine row's run at tt from that same run (schematic): the differential output folds inside the window while the count follows the input.

The benches also print figures that no row binds. On the ramps the crossing-to-step latency is 55 to 61 ns at its largest, and the packet's kick stays under 6 mV (budget 8 mV). The first stage gives 53 to 59 dB and the whole OTA 97 to 103 dB.

The offset rows miss because of the comparators, not the amplifier. The amplifier's own offset after autozero is 0.8 mV at gain 2 and 0.6 mV at gain 8. Each comparator compares one output with vwin, so its random offset and the output common mode move the fold levels, and autozero does not reach them. The project's own row `threshold_g2` holds the mean trip level to 270 to 330 mV under mismatch. It is pending at a sigma of 45 mV.

## Running it

You need the tools of the `chip` machine: ngspice 45 with Verilator co-simulation, Verilator, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list in `signoff/pending`.

Run the main job, the whole channel on one period of a 20 kHz, 7.0 Vpp sine at gain 2 and the typical corner:

```
make sine
```

It prints the fold count, the span and the analog power, and writes `build/sine_tt.png` with the folded output and the count. It takes about 10 minutes.

Run the tests, which build everything from source, run `signoff run` whole on each configuration in `signoff/`, print `signoff/pending` and run the project's own pytest tests:

```
make test
```

On 8 cores the whole of `.ci/run` took 35 minutes on 2026-12-20, against an aim of 30. Most of it goes to the packet bench's 93 runs (three nominal and 30 mismatch samples at each corner), and the sine, which signoff starts last, adds about 9 minutes on one core.

While you work on one bench, run it at one corner with `signoff sim signoff/colfold.toml BENCH --corner tt`.

## Using the channel

`ip/colfold_channel.spice` holds the analog channel, and `rtl/colfold_sequencer.sv` holds the logic that runs it. Supply the references, bias currents and a 50 MHz clock, hold az_in high for at least 2 us after the supplies settle, and then apply the signal. Set the range pin before an autozero, never during a measurement.

| Port of colfold_channel | Direction | Level | Use |
|---|---|---|---|
| vinp, vinn | in | vsensor/2 common mode, up to 7.2 Vpp differential | Sensor input, seen only by capacitor top plates |
| outp, outn | out | 0.5 V common mode, +-0.3 V differential | Folded output |
| vcm, vwin, vpkh, vpkl | in | 0.50, 0.65, 1.20, 0.30 V | References |
| ibias_ota, ibias_cmfb, ibias_up, ibias_dn | in | 2 uA drawn out of each | Bias, taken from vdda by a diode-connected PMOS |
| az_hold, az, conp, conn, stp, rst, rng | in | vddd logic | Switch phases from the sequencer |
| cmp_up, cmp_dn | out | vddd logic | Comparator decisions to the sequencer |
| vdda, vssa, vddd, vssd | supply | 1.62 to 1.98 V | Analog and digital supplies |

| Port of colfold_sequencer | Direction | Use |
|---|---|---|
| clk, rst_n | in | 50 MHz clock, asynchronous reset |
| az_in | in | Autozero request, synchronised inside |
| rng_in | in | Range: 0 for gain 2, 1 for gain 8, taken while az is high |
| cmp_up, cmp_dn | in | Comparator decisions |
| az_hold, az, conp, conn, stp, rst, rng | out | Switch phases |
| fold_valid | out | One clock high at each fold's decision |
| fold_up | out | Direction of the last fold |
| overload | out | Both comparators high, or the input outrunning the folds; held until the next autozero |
| count[15:0] | out | Up folds less down folds since autozero, two's complement |
| stamp[23:0] | out | Clock count at the last decision, modulo 2^24 |

A fold starts on the second clock edge after a comparator rises, and its phases take ten clocks: connect and step for five, isolate for one, reset for two and settle for two. An up fold leaving count n marks the input level n x 0.3 V / G when threshold and step are both 0.3 V.

Autozero stores the input present when az opens as the zero of every later fold level. If you autozero with the sensor away from zero, for example to clear overload, the count then measures the input relative to that level. Apply a zero or known input while az is high. The stamp wraps every 2^24 clocks (0.336 s), so a recording longer than that must be unwrapped, and a gap of more than 0.336 s without folds cannot yet be counted.

## Layout of the repository

| Folder | Content |
|---|---|
| `ip/` | One SPICE subcircuit a block, and `colfold_channel.spice`, which joins them with the kit cells that drive the switches |
| `rtl/` | The fold sequencer in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice decks for every transistor row, and their shared fixture |
| `colfold/` | Python: gm/ID tables, the sine stimulus, the bench measurements and plots |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review table and the design notes |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
