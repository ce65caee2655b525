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

RESULTS

## Running it

You need these tools on your PATH, at these versions or later.

| Tool | Version | Use |
|---|---|---|
| ngspice | 45, with Verilator co-simulation (d_cosim) | Every bench |
| Verilator | 5.046 | The sequencer inside ngspice, and lint |
| Magic | 8.3.629 | Device generators for the layout, extraction |
| Netgen | 1.5.321 | LVS |
| KLayout | 0.30.8 | DRC and the layout picture |
| Python | 3.11 | Layout script, measurements, tests |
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

CITIME

While you work on one bench, run it at one corner with `signoff sim signoff/colfold.toml BENCH --corner tt`. Two longer runs stay outside CI, and doc/crossings.md records their results.

| Target | What it runs |
|---|---|
| `make crossings` | The shortest bench of each block at nine corner crossings: slow and hot, fast and hot at low supply, fast and cold at high supply, the skewed processes at both ends, and passives against transistors |
| `make common-mode` | 2000 folds at ss_cold and ff_hot, reading the summing-node common mode |
| `make layout-plot` | The picture of the drawn core in doc/layout.png |

## Using the channel

`ip/colfold_channel.spice` holds the analog channel, and `rtl/colfold_sequencer.sv` holds the logic that runs it. Supply the references, bias currents and a 50 MHz clock, hold az_in high for at least 2 us after the supplies settle, and then apply the signal. Set the range pin before an autozero, never during a measurement.

| Port of colfold_channel | Direction | Level | Use |
|---|---|---|---|
| vinp, vinn | in | vsensor/2 common mode, up to 7.2 Vpp differential | Sensor input, seen only by capacitor top plates |
| outp, outn | out | 0.5 V common mode, +-0.3 V differential | Folded output |
| vcm, vthp, vthn, vpkh, vpkl | in | 0.50, 0.65, 0.35, 1.20, 0.30 V, each through 1 kOhm | References |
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

A fold is decided on the second clock edge after a comparator rises. The packet stays in reset between folds, and the decision edge opens its reset. One clock later the crossbar connects and the bottom plates step for seven clocks, then the packet is isolated for one clock, reset for two and settled for two, so a fold takes thirteen clocks. That allows 1.15 V/us at the output, against the 0.9 V/us of a full-scale 20 kHz sine. An up fold leaving count n marks the input level n x 0.3 V / G when threshold and step are both 0.3 V.

Autozero stores the input present when az opens as the zero of every later fold level. If you autozero with the sensor away from zero, for example to clear overload, the count then measures the input relative to that level. Apply a zero or known input while az is high. The stamp wraps every 2^24 clocks (0.336 s), so a recording longer than that must be unwrapped, and a gap of more than 0.336 s without folds cannot yet be counted.

## Layout of the core

`layout/core.py` draws the three cells with gdstk, placing devices that Magic's generators write. Main and auxiliary pairs are cross-quads with dummies, the unit capacitors form one interdigitated array with a ring of dummies, and the summing-node tracks are shielded from the input and output tracks.

| Cell | Size | Area |
|---|---|---|
| colfold_ota | 169.3 um x 233.2 um | 39471 um2 |
| colfold_cmfb | 67.5 um x 116.5 um | 7867 um2 |
| colfold_modulator | 215.5 um x 161.0 um | 34682 um2 |

![The drawn modulator, OTA and CMFB, left to right](doc/layout.png)

## Layout of the repository

| Folder | Content |
|---|---|
| `ip/` | One SPICE subcircuit a block, and `colfold_channel.spice`, which joins them with the kit cells that drive the switches |
| `rtl/` | The fold sequencer in SystemVerilog and its co-simulation wrapper |
| `layout/` | The layout script of the core and its picture script |
| `benches/` | ngspice decks for every transistor row, and their shared fixture |
| `colfold/` | Python: gm/ID tables, the sine stimulus, the bench measurements and plots |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `crossings/` | The configuration of the corner crossings, outside CI |
| `doc/` | The design review table, the design notes and the crossings record |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
