# Colfold design notes

Each entry is a design failure met while building the channel, with its cause and the fix.

## Co-simulation drops bits above 32
The sequencer's first co-simulation wrapper had one 50-bit output vector (controls, flags, count and stamp). In ngspice every output stayed at 0, while the same RTL ran correctly in Icarus. A 40-bit test module showed that d_cosim with a Verilator library drops a port's bits above 32. The wrapper now carries 26 bits (the seven switch controls, fold_valid, fold_up, overload and the 16-bit count), and the stamp stays inside. Benches take each fold's time from the rising edge of fold_valid, which is the stamp's clock edge.

## Output common mode sets the fold threshold
Each comparator compares one output with vwin, so the differential threshold is 2 (vwin + Vos - Vcm,out). In the first whole-channel sine the output common mode sat at 0.465 V instead of 0.5 V, which raised the threshold from 0.3 V to about 0.37 V. With the comparator and synchroniser delay the output reached 0.42 to 0.49 V before each fold, and one period gave 88 folds with a span of 44 instead of 92 and 46. The common-mode loop must hold the output common mode within a few millivolts of vcm, far tighter than the 20 mV of the start-up row.
