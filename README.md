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

RESULTS_TABLE

## Running it

You need the tools of the `chip` machine: ngspice 45 with Verilator co-simulation, Verilator, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list in `signoff/pending`.

Run the main job, the whole channel on one period of a 20 kHz, 7.0 Vpp sine at gain 2 and the typical corner:

```
make sine
```

It prints the fold count, the span and the analog power, and writes `build/sine_tt.png` with the folded output and the count. It takes about 7 minutes.

Run the tests, which build everything from source, run `signoff run` whole on each configuration in `signoff/`, print `signoff/pending` and run the project's own pytest tests:

```
make test
```

While you work on one bench, run it at one corner with `signoff sim signoff/colfold.toml BENCH --corner tt`.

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
