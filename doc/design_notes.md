# Colfold design notes

Each entry is a design failure met while building the channel, with its cause and the fix.

## Co-simulation drops bits above 32
The sequencer's first co-simulation wrapper had one 50-bit output vector (controls, flags, count and stamp). In ngspice every output stayed at 0, while the same RTL ran correctly in Icarus. A 40-bit test module showed that d_cosim with a Verilator library drops a port's bits above 32. The wrapper now carries 26 bits (the seven switch controls, fold_valid, fold_up, overload and the 16-bit count), and the stamp stays inside. Benches take each fold's time from the rising edge of fold_valid, which is the stamp's clock edge.

## Output common mode sets the fold threshold
Each comparator compares one output with vwin, so the differential threshold is 2 (vwin + Vos - Vcm,out). In the first whole-channel sine the output common mode sat at 0.465 V instead of 0.5 V, which raised the threshold from 0.3 V to about 0.37 V. With the comparator and synchroniser delay the output reached 0.42 to 0.49 V before each fold, and one period gave 88 folds with a span of 44 instead of 92 and 46. The common-mode loop must hold the output common mode within a few millivolts of vcm, far tighter than the 20 mV of the start-up row.

## First stage gain of 25 dB
A plain lvt pair with NMOS loads, shared with the auxiliary pair, gave 25 dB against the 46 dB that the autozero residue needs. The lvt PMOS has an intrinsic gain of only 50 to 250, and three devices load the same node. The first stage is now a folded cascode. Both pairs drive NMOS folding sinks (8 uA a side, steered by cmc) under NMOS cascodes, and each first-stage output is loaded by an L = 4 um PMOS source. The first stage gives 53 to 59 dB over the corners.

## Mirror ratios off by 20 %
PMOS mirrors of W = 4 um and W = 12 um at the same length differed in threshold through the width dependence of the model, so the 6 uA tail came out at 5 uA. Every mirror is now built from one W/L unit.

## Output common mode off by 20 to 35 mV
The CMFB's diode ran at a Vds of 0.75 V while the OTA's folding sinks sat near 0.25 V, so the 1:4 mirror ratio was off. A self-cascoded diode moved the error the other way over the corners (+9 mV at ss_cold, -22 mV at ff_hot). The CMFB diode is now one sink unit under a copy of the OTA's cascode with its own copy of the cascode bias, so the drain voltages agree within 1 mV at every corner, at a cost of 1 uA.

## Common-mode loop margin of 44 degrees at ff_hot
The common-mode loop crossed over at about twice the differential loop's frequency, with the cmc pole near 30 MHz. About 58 kOhm of source degeneration between the split tails of the CMFB pair lowers its gm without the Vgs that a long, strongly inverted pair would need at ss_cold. The margin is now 58 degrees or more.

## Silent transient operating points in the AC benches
The hold nodes, packet top plates and range bank float, so ngspice fell back to a transient operating point without saying so. It left sump at 1.3 to 1.5 V and made range 8 look like range 2. The stability bench now gives each floating node 1 GOhm to its level, sets nodesets, changes mode with `alter` and never `reset`, and raises `itl1` for the range-8 point at ff_hot. It prints no figure when the outputs or the CMFB sense node leave 0.2 to 0.8 V.

## Output short too weak during autozero
With a 1 um output short (about 2 kOhm), the second stage's mismatch current left about 6 mV between the shorted outputs, and Cf stored it. The offset at gain 2 came out at 3.4 mV (|mean| + 3 sigma at tt). A 16 um short (about 80 Ohm) brings it to 0.7 mV.

## Integration error in the packet bench
At ngspice's default tolerance single mismatch samples showed up to 0.4 % of up/down mismatch, equal in both copies of the circuit. It disappears at a reltol of 1e-4 or lower, so the gain and packet benches set `reltol=1e-5`, at about 15 % more run time.

## Kick from one bottom-plate resistor
One 200 kOhm resistor on each bottom plate (10 ns) kicked the output 10.5 mV outward at tt and 13 mV at ff_hot with this OTA, against 8 mV. Two RC sections, 25 kOhm into 6 Cu and then 150 kOhm to the plate, give 3.7, 2.2 and 5.6 mV at tt, ss_cold and ff_hot, and lose about 0.1 % of the step equally in both directions.

## First fold after reset differed
With a bypass switch on the plate alone, current left in the middle node of the RC sections held the bottom plate off by a fraction of a millivolt when rst fell. The first fold after a long reset then differed from the others, and the nominal match was 0.09 %. Bypass switches now also close on the middle nodes, and the packet bench measures two folds that each follow a normal 40 ns reset, after a priming fold.

## Comparator input held in triode
A plain mirror load let the first-stage output rail between crossings, so the input pair entered triode and its gate capacitance was no longer bootstrapped (121 ns delay, 543 fF at the input). A 400 kOhm res_xhigh_po from that node to the mirror diode holds it near its trip level and limits the first-stage gain to about 10. The Miller capacitance of the second stage then slowed the first stage by 15 to 25 ns, which a cascode with its gate on the tail node removed.

## Comparator second stage off its mirror's density
A second-stage NMOS of another length and current density than the mirror load gave a systematic offset of tens of millivolts, which took the trip point out of the bench's window. The second stage is now made of the mirror's own fingers at the same density, and the systematic offset is under 1 mV at every corner.

## Comparator current off by a factor of four
Short PMOS current sources of another length than the bias diode carried 24 to 83 uA instead of 14 uA over the corners. Every PMOS source in the comparator is now a unit identical to the diode.

## Comparator offset and the window
The comparator alone shows sigma(Vos) of 5.6 mV on its own bench, with an lvt pair of W = 20 um and L = 1 um chosen for delay. In the packet bench's 30 samples at tt, T_up - T_dn has a sigma of 26 mV at gain 8, so the comparators take the offset rows far past 3 mV in both ranges. The mean trip level has a sigma of 50 mV, which comes from the output common mode under mismatch (the CMFB pair is W = 2 um, L = 1 um). Neither shows in the nominal ramp rows. The offset needs an offset-cancelled comparator or a differential threshold, and the window needs a larger CMFB pair. Both are open on the pending list.

## False operating point in one mismatch sample
In the first full run, one ss_cold sample of the packet bench stopped with "timestep too small" at the first time point. Its operating point had converged with the CMFB sense node at -1.6e15 V and the range-8 first stage at vdda. This is the false solution that res_xhigh_po admits in ngspice, not a state of the circuit. A nodeset of 0.5 V on the sense node was not enough, because a second sample (ff_hot) found the same point with it. The packet, gain and channel benches now clamp the sense node with .ic for the operating point only, and both samples then run normally with figures equal to 0.1 uV.

## Decision one clock late
The first sequencer passed each comparator through two flip-flops and then took the decision on a third edge, so the ramps showed 77 ns from crossing to step against the 55 ns budget. The fold registers are now the second synchroniser stage, as the fold sequence intends, and the latency is 55 to 61 ns over the corners.

## Comparator first cut too slow and over current
The first comparator with offset storage kept the old core, a W = 20 um, L = 1 um pair with Ct of 2 Cu. It gave 18 to 19 ns of delay and 16 uA. The pair's gate and Miller capacitance took k down to about 0.6, and the 15 fF output node (kit inverter and wires) set a two-integrator limit near 14 ns even with a smaller pair. An output inverter now isolates that node, the tail takes 8 uA and the second stage 4 uA, and the pair is W = 8 um, L = 0.5 um. The delay is 11 to 14 ns over every sample.

## Comparator second stage offset in the trip level
With only the first stage's offset stored, the mirror and second-stage mismatch (about 24 mV together) reached the trip level divided by the first-stage gain times k, about 10, and the trip sigma was 2.2 mV. The second-stage transistor is now diode-connected during az, and its gate level is the vcmp stored on the other gate, so its offset is stored too. The trip sigma is 0.5 to 0.7 mV.

## Comparator cascode starving the second stage at ff_hot
A standard-Vt cascode with its gate on the tail left the second stage at Vds = 0.10 V at ff_hot, so its trip level sat 29 mV from the stored level while the first stage gave a gain of only 6.8, a systematic error of 4 mV. An lvt cascode and pair wells on vdda raised the gain to 12, and the stored vcmp later removed the term.

## Comparator switch starving at ss_cold
A standard nfet between x and the second-stage gate nearly cut off near 0.75 V at ss_cold, which raised the delay to 18 ns. An nfet_01v8_lvt switch brought it to 14.6 ns.

## Comparator output stage biased from the mirror
An output PMOS with an NMOS sink gated by the mirror node fed the output back through Cgd into the mirror and raised the delay to 16 ns. A plain inverter with an lvt PMOS has no bias node and fixed it.

## Trip level moving with the time step
At the default reltol, the floating comparator gates moved the trip level by up to 0.6 mV with the time step. reltol = 1e-5 with a 1 ns step is accurate to 0.01 mV in the comparator bench. At 0.02 V/us the comparator lagged 0.5 mV and the delay read 3 ns short, so the trip level is read on a 0.001 V/us ramp.

## Narrow fingers moved the CMFB mirror
The first CMFB layout drew each diode load as two 0.5 um fingers. Their threshold differs from the OTA's 1 um sink units, which broke the 1:4 mirror, and the extracted output common mode moved by -12 to -20 mV. Every finger now keeps the width of the schematic unit that it copies.

## Layout rules met while drawing the core
Guard rings of different heights misalign their contacts (licon.2), and poly resistor rings side by side break urpm.2, so rings abut only at equal height. A MIM bottom plate needs 1.2 um to other met3 (capm.2b_a, 1.34 um in Magic), so channels beside capacitors keep 1.8 um. Magic refuses a via4 over the capacitor area, so top-plate exits put their via beyond the unit. The kit generator staggers the gate contacts of 0.15 um multi-finger devices, so those are drawn as single fingers.

## Summing-node tracks side by side
Tracks placed in name order put sump beside sumn (37 fF), topa (28 fF) and botb (11 fF), and bankp beside bota (21 fF). Shield tracks and trunks brought these to 6.2, 2.9, 1.0 and 0.3 fF, at the cost of sump to vssa rising from 44 to 123 fF.

## Kit resistor overflow in the OTA block bench
The voltage coefficient of res_xhigh_po overflowed during Newton steps in the OTA's block bench at ff_hot. A nodeset near the operating point fixed it.

## Range 8 read before it settled
The first cut of the faster packet bench stepped the input 100 ns before each fold. Range 8 settles with a time constant near 60 ns (feedback factor 0.105), so the output had reached 271 mV of 300 mV, and the step read 265 mV. The folds now run at zero input. A priming fold lifts the output to +0.3 V before the measured up fold, another takes it to -0.3 V before the measured down fold, so both measured folds return the output to zero as in the channel, and the output is read 0.7 us after each decision.

## Bottom plates unsettled at ss_cold
With five clocks of connect, the bottom plates were still 6.5 and 8.3 mV from vpkl and vpkh when the crossbar opened at ss_cold, where the resistors are high and the plates settle with a time constant near 19 ns. The step came out at 297.7 mV in range 2. Connect now lasts six clocks, so a fold takes twelve clocks, which still allows 1.25 V/us at the output against the 0.9 V/us of a full-scale 20 kHz sine.

## Packet top plates drift while idle
The drift bench showed the floating packet top plates falling 81 mV at ff_hot over a 3.2 ms idle on the schematic (30 mV on the extracted core), through junction and switch leakage. The packet now stays in reset between folds, and the sequencer opens rst on the decision edge, one clock before connect and step.

## Hold-switch charge set the up/down match
Each autozero hold switch leaves a random channel charge on its hold capacitor when az_hold opens, about 28 aC for a minimum switch whatever its size, because the kit's threshold mismatch grows faster than 1/sqrt(WL) at small sizes. Its half-size dummy adds its own random charge. On 200 fF that moved the stored level, and with it the residue Vres, by about 0.2 mV, which set the up/down match at 0.054 % at |mean| + 3 sigma (tt). Removing the mismatch of one group of devices at a time in a single sample showed it. The hold capacitors are now 800 fF without dummies, and the match is 0.016 % at tt and 0.019 % at ss_cold on the schematic.

## Slower crossbar edges made the match worse
A 100 kOhm resistor in each crossbar gate, meant to send the channel charge into the low-impedance summing node, changed the match little, and 100 kOhm with 32 fF (about 3.5 ns edges) raised it to 0.061 %. The crossbar gates keep the kit buffers' edges.

## Print step capped the time step
ngspice caps its time step at the print step, so `tran 0.5n` forced 0.5 ns steps through every quiet microsecond of the packet bench. A maximum step of 5 ns changes no packet figure by more than 0.002 % of a step and cuts the run time by more than half.

## Comparator gate switches leaking after autozero
After az, x and m5g sit near 0 V, so each gate switch opened onto them sat at zero Vgs and leaked about 8 pA at ff_hot. The drift bench showed the trip level moving 70 mV over a 3.2 ms idle. Each gate switch now reaches x or m5g through a middle node that a second switch holds at vthn once az has opened, which puts the switch's source 0.35 V above its gate and cuts the leakage by three decades. The trip level now moves by 0.5 mV at ff_hot.

## Folding sinks set the noise
The first folded cascode drew each 8 uA sink as four 1 um by 1 um units on cmc. Their flicker noise gave 205 uV in range 2 and 132 uV in range 8 against 50 uV. Each sink is now split into a fixed part of three 2 uA units on its own cascoded diode and a steered 2 uA unit on cmc, so the large fixed devices carry most of the current without loading cmc. A steered unit of 6 um by 6 um took the common-mode margin to -1 degree, so it stays at 4 um by 4 um. On the drawn core range 2 still read 50.6 uV at tt, where the fixed sinks gave 38 % of the noise power. At 10 um long instead of 6 um they read 44.6 uV on the schematic, and the folding node, which sees only their width, keeps its capacitance.

## Schematic and layout in different model bins
The drawn steered sinks and CMFB diodes are four 1 um fingers, while the schematic had one 4 um device. The kit's model bins differ between those widths, so a block bench that joined the drawn CMFB to the OTA's schematic found the output common mode 79 mV off. Every mirror device in the schematic now has the drawn finger width and count.

## Common-mode margin lost on the drawn sense node
The drawn CMFB put about 50 fF of wire and resistor body on its sense node. With 50 fF units across the sense resistors this divided the fast part of the output common mode, and pm_cm fell from 60 degrees on the schematic to 43 degrees at ff_hot on the extracted core. Units of 130 fF restore it to 51 degrees and cost 1.4 degrees of the range-2 margin.

## Extracted channel benches run slowly
With the three drawn cells in place, a channel bench ran about 3.7 times longer than on the schematic, and a first ramp run took over 20 minutes. A square bench clock forced the smallest steps at every edge, and a smooth tanh edge of 1 ns through a kit buffer still left the sine run near an hour, on one core at the end of CI. The clock reaches only the sequencer, so it is now a digital source feeding the co-simulation directly, and the analog solver no longer steps through its edges. An 8 us stretch of the sine ran 2.9 times faster, and a ramp bench now takes about a minute. KLU solves the extracted matrix faster than the default solver, and a maximum step of 5 ns replaces the print step's cap. Setting ngspice's bypass option was tried for speed and moved the ramp latency, so it is not set.

## Fixed sinks at the triode edge at ff_hot
At 10 um long the fixed sinks needed 0.185 V of Vds and the folding nodes sat at 0.195 V at ff_hot, so each 3 um finger showed about 35 fF from drain to gate. The range-2 margin fell to 60.6 degrees. Raising the cascode-gate resistor from 180 kOhm to 300 kOhm lifts the folding nodes by about 0.13 V, and the margin is 63.9 degrees at ff_hot. The auxiliary pair went from 0.5 um to 1 um long at the same time, which brought range 2 at ff_hot from 50.4 uV to 47.1 uV of noise.

## False solution in the CMFB block sweep
The CMFB block bench sweeps the output common mode in 0.5 mV steps. At tt a few isolated points landed on the false solution that res_xhigh_po admits, with cmc near -17 V, and the crossing search read -18.5 mV instead of -1.3 mV. The sweep now takes 5 mV steps and refuses any point with cmc outside the supply.

## Common-mode block bench latched at ss_cold
A version of the CMFB block bench that closed the real OTA around the CMFB had a second DC solution with both outputs at vdda once the autozero switches were open, and ngspice found it at ss_cold under the sign-off start-up file. The bench went back to outputs held by sources and a copy of one folding node built from kit devices, which has no such state.

## Up/down match on the drawn core
The match row holds 0.02 % at |mean| + 3 sigma for the 16-period record. Three changes were made for it and recorded above: hold capacitors of 800 fF without dummies (0.054 % to 0.016 % at tt on the schematic), slower crossbar gate edges (0.061 %, not kept), and the layout revision that put the packet beside its switches and mirrored the OTA halves (at most 0.023 % over four extracted samples at tt). The split folding sinks and the noise work that followed raised it on the extracted core to 0.053 % in range 2 and 0.068 % in range 8 at tt (28 samples of the packet bench). The residue at the summing nodes after az has a sigma of 54 uV in range 2 and 173 uV in range 8 there, and at about 0.11 % a millivolt it accounts for the match. Why range 8 holds three times the residue of range 2 is not yet known, and the row stays on the pending list.
In the worst range-8 sample the match did not follow the residue (correlation 0.17 over the samples, against 0.87 in range 2), and doubling the hold capacitors in that sample changed the sign of both, so the hold switches' charge is not the only term.

## Kit resistor overflow in mismatch samples of the packet bench
In the first clean-clone CI run, 5 of the packet bench's 93 runs printed an ngspice error for an overflow in the voltage coefficient of a res_xhigh_po segment of the cascode-gate bias. The first Newton steps from zero had diverged, and gmin stepping then converged, but the error line voided those runs. The bench now starts its operating point with gmin stepping (`.options noopiter`), and the five samples run cleanly.

## Drift bench skipped in CI
The drift bench ran in CI only as a listed bench, and signoff runs no bench that no row uses, so the first clean-clone run skipped it. Two project rows now hold the window-centre drift over the 3.2 ms idle to 1 mV in each range, a third of the offset budget, and the bench runs at every corner.

## SNDR on the model set by the up/down match
The first model_sndr run at tt gave 44.8 dB against 48 dB. Its worst sample, |mean| + 3 sigma of 30 range-2 packet samples, has an up/down match of 0.044 %, and over the 1536 folds of the 16-period record the difference adds up to a straight line in the rebuilt signal. With a fitted line removed the same run gives 70.1 dB, and the corner's own trip levels and step in the reconstruction change nothing (44.8 dB), so neither the trip levels nor the step error set it. The sixteen sign choices of the four errors span only 44.8 to 45.0 dB. In the CI run on signoff's ngspice settings (see below) the worst samples give 43.4, 35.7 and 31.2 dB at tt, ss_cold and ff_hot, with up/down matches of 0.053, 0.128 and 0.215 %. The row follows the match row and stays on the pending list with it.

## Fold settling stopped at isolation in the model
The first model stopped a fold's settling when the packet was isolated. On the extracted core the range-8 output still has about 45 mV to go at that moment and ends at the full step, because the charge is already on Cf and the amplifier is still answering it. The model lost about a fifth of each range-8 step. A fold's exponential now starts on the connect-and-step edge and runs on after isolation, and the settling time constant is read from the packet deck as the time from the connect edge to 1 - 1/e of the step (about 52 ns in range 2 and 91 ns in range 8 at tt, against the 10 ns of the bottom-plate network alone).

## Comparator delay rounded in Verilator
A delayed nonblocking assignment rounds its delay to the time unit in Verilator, so every comparator edge of the model came on a whole nanosecond. Each change now waits in its own forked process at the 1 ps precision, and the crossing time is interpolated inside the 1 ns step. `$realtime` inside an expression is also rounded to the unit, so the harness reads it into a variable first.

## Stamp rollover too slow around the model
The logic bench first ran the stamp rollover around the model, which steps every nanosecond. 2^24 clocks then took 145 s. The rollover part now runs the sequencer alone with the comparator lines driven by the bench, in 15 to 22 s, and the rest of the bench runs around the model.

## Ideal fold train at exactly full scale
The plan's budget gives 75 to 78 dB for an ideal fold train of a full-scale sine. At exactly 3.6 V the peak of the gain-2 output lands on a trip level, so a fold falls on every peak, the spline passes through the peaks and the ideal train gives 86.7 dB. With the peak 1 ppm lower it gives 77.6 dB. model_sndr drives exactly 3.6 V and prints the ideal figure of its own input, so `ideal_sndr_db` reads near 87 dB.

## False operating points in the OTA offset bench
The offset bench holds the OTA in unity feedback and reads three operating points. In 2 of 30 mismatch samples at tt one of them put the output common mode 52 mV or 540 mV away from vcm, and at ss_cold 25 of 30 samples ended with both outputs at vdda once the inputs were freed, so the datasheet first gave the offset before autozero at tt and ff_hot only. A release swept step by step showed the loop closing correctly and then jumping to the rail once the ties to vcm fell below the 1 GOhm feedback. The feedback resistors from each output made the inputs' common mode follow the outputs', and that loop has a second solution with the pair cut off. The bench now feeds back only the differential output, keeps the inputs' common mode at vcm as the summing nodes do in the channel, and releases the hold switches and then the feedback in a DC sweep that starts each point from the last. The first point of that sweep still overflowed the kit resistor's voltage coefficient under gmin stepping, so the bench starts its operating points by source stepping. In the 30-sample run of `make offset` 26 samples at ss_cold, 29 at tt and 28 at ff_hot then gave figures. The rest still stop on the kit resistor's overflow or settle with the output common mode more than 50 mV from vcm, and the bench prints no figure for them.

## Model decks drew other mismatch samples
The model's own decks first ran ngspice with only one thread set, while signoff's runs also set `ngbehavior=hsa` and three more options. Nominal figures agreed within 0.1 mV, but the same mismatch seed gave another sample: one range-2 packet sample at ss_cold read an up/down match of +0.0095 % without the setting and -0.0199 % with it. The model's decks now start with signoff's settings.

## Kit resistor overflow in the model's packet samples
Two of the model's 30 range-2 packet samples at ss_cold stopped with an overflow in the voltage coefficient of a res_xhigh_po segment of the CMFB while dynamic gmin stepping searched for the operating point, and the error voided model_sndr at that corner. The same deck with the operating point started by source stepping (`.options noopiter gminsteps=0`) ran cleanly and gave the same step within 0.001 mV and the same match within 0.0001 %. The model's packet decks now rerun with source stepping when, and only when, that overflow appears, and the log says so.

## Planted packet fault not caught at ss_cold
The first CI run with the planted packet-resistor fault did not count it as caught. The model failed the model_step_g2 row at tt, but at ss_cold the parameter script refused a range-8 settling time constant of 141 ns as longer than the seven-clock connection, so the corner gave no value. The model keeps settling after isolation, so a long time constant is a figure to model, not an error. The script now refuses only a time constant too slow to read, longer than a third of the 680 ns from the connect edge to the read window, and the fault gives 171 mV against 297 to 303 mV at ss_cold.

## Sine stimulus set the sine bench's run time
The sine bench took 26.5 minutes at tt on the extracted core, five times longer a microsecond than a ramp. Its input was a PWL voltage source with a point every 50 ns, and ngspice places a breakpoint at every point and restarts with a small step after each. The stimulus generator now writes the same points into the pwl() function of a behavioural source, which interpolates without breakpoints. The bench then took 8.8 minutes and gave the same 92 folds, span of 46 and 134.4 uW. The overload bench's sine uses the same generator.

## Walk turned back at once where the step exceeds the trip level
The first run of the whole calibration on transistors (range 2, the packet bench's ff_hot sample 18, d = +0.19 %) ended after two pairs with no result. The comparators' static trip level is vthp - vthn, 300 mV, while this die's steps are 301.5 and 302.1 mV. The packet bench's trip levels of 304.5 and 305.4 mV are read on a 0.6 V/us ramp and include about 7 mV of comparator delay. The levels on which neither comparator trips then span 2T - s, 298 mV, less than one step. The walk starts at zero output, below that range, so the down comparator tripped at the first read, and the extra packet after the trip landed the output at 302.5 mV, past the up comparator's level. That read as a turn-back. The walk as planned needs the mean trip level above the mean step, which holds on about half the dies. The sequencer now counts a comparator's trip only once that comparator has read low since the last trip, so a landing past the other level is ignored until the walk takes the output back into range, about 2 (s - T) / |d| pairs. Before the first full span, a disarmed comparator that stays high for 8 reads gets one uncounted packet of its own direction and the partial span starts again, which brings a walk that began on the wrong side into range for either sign of d. The logic bench walks the model with steps 2 mV above the trip levels for both signs of d and gets K = 100 against 100.

## Span tolerance below the packet's own noise
The first calibration allowed two spans to differ by 1 + K/128 pairs, from a trip level drift of 2 mV. Once the model gave each packet its kT/C charge (32 aC, 0.034 % of a step at tt, from the extracted packet capacitance), about half of its walks voided at d = 0.3 % and 0.1 %, and more at 0.03 %. The model bench then gave 28.3 dB at tt and ff_hot. The charge noise walks the output by 0.034 % of a step times sqrt(2K) over a span, so a span's count spreads by about 1 % of K at K = 400 and 6 % at 2^14, far more than K/128. The tolerance is now about four sigma of the difference of two spans, K/16 below 512 pairs and doubling every two octaves, and two spans that agree give their rounded mean, which halves the noise power on K. The model bench then gave 50.8 dB at tt, set by a die just under the calibration's resolution, and 56.7 to 60.4 dB for the dies that calibrate.

## Packet bench no cheaper with the pairs
The packet bench was to run three times faster while it gained three forced pairs in each range. Each packet costs about 180 time points, most of them ngspice's step restarts at the phase edges, and the pairs add six packets to the four it had. reltol, chgtol, trtol, gear integration, bypass, longer maximum steps, edge shapes and breakpoint-free sources were tried. reltol 1e-4 with a 20 ns maximum step moves match_g2_pct and match_g8_pct by at most 0.003 % against the old deck on four samples at tt, and the bench now runs at about the old deck's cost, 47 s a run at tt on an idle machine. chgtol 1e-13 halved the run but moved d by up to 0.011 % in one sample, so it is not set. On three samples cal_error at reltol 1e-4 differs from reltol 1e-5 with a 5 ns step by up to 0.005 %, which is part of the cal_error spread. The accurate setting costs 1.4 times the old deck.

## Re-centre offset grows with the level the walk ends at
In range 2 the window centre moved by -0.46 mV at tt and -0.78 mV at ss_cold across a re-centre started with the output at +0.3 V, against 0.5 mV. From 0 V the same re-centre moves it by 0.04 mV, so the shift scales with the output level when az closes. The summing-node residue changes by only 0.1 to 0.2 uV, so the OTA's stored offset is kept. The re-centre also kicks the outputs by about 160 mV, and the bench reads its rest levels 0.78 us after az opens.

## Source stepping singular in the drift bench
With gmin lowered to 1e-15 S, the source-stepping operating point that the shared fixture now sets met a singular matrix in the drift bench. That bench alone starts its operating point with one gmin step (`gminsteps=1`).

## Stop condition broke the calibration deck's operating point
The first whole-calibration deck stopped its transient when a behavioural watch of cal_busy fell below 0.5 V. ngspice checked that condition while it searched for the first operating point, so the run stopped there with "Too many iterations without convergence". A short trial had hidden it, because the watched node was not saved and ngspice skipped the condition with an error. The deck now stops on cal_valid, which is low from the start and rises as the walk ends. The same deck first read its result with `>` in its control lines, which ngspice takes as a redirection to a file, so every comparison there uses `gt`.

## Nudges broke the span where the step exceeds the trip level
In range 2 the settled step lies above the comparators' static trip level on the nominal die, about 301.2 against 300.0 mV at tt and 301.9 against 299.8 mV at ff_hot. After each trip the extra packet then lands the output 2 (s - T) past the other comparator's level, and that comparator reads high for about 2 (s - T) / |d| pairs. After 8 such reads the nudge added an uncounted packet and started the partial span again, so a full span completed only where |d| exceeded about 2 (s - T) / 7, 0.1 % of the step at tt and 0.2 % at ff_hot. On the model with those steps and trip levels, 20 ns of settling, 40 uV of noise and the packets' kT/C charge, dies with d of 0.05 to 0.2 % gave no result or a void and 31.7 to 44.1 dB. The benches had not shown it, because the model's settling left the step under the trip level (see the next note), model_sndr put the trip levels only above the step, and the logic bench's walks with the step above the trip level used K near 100, where the other comparator clears within eight pairs. The sequencer now nudges only before the first trip, and a landing past the other level is left for d to take back.

## Model settled each fold with one exponential
The model settled each packet exponentially with the packet bench's tau, the time from the connect edge to 1 - 1/e of the step (51.6 ns in range 2 at tt). That time includes the bottom plates' slowed edge and the amplifier's slewing, so the model's output was still 3 to 5 mV short at the next walk decision, about 208 ns after the connect edge. On the extracted core range 2 is within 0.01 mV of its step by then (5.6 mV short at 100 ns and 0.006 mV at 180 ns in the packet deck at tt). The packet bench now also times 1 - 1/e^3 of the step, and the model takes a dead time and a time constant from the two figures, 34.1 ns and 17.5 ns in range 2 at tt. A packet's charge reaches the model's output after the dead time and then settles with the time constant.

## Walk turned back on its own noise
With nudges only before the first trip, a sweep of the model over the block rows (steps of 297 and 303 mV, backlash of -10 to +10 mV, trip difference of 12 mV of either sign, d of 0.0134 to 0.3 % of either sign, 50 uV of noise to a 1.49 MHz corner and the packets' kT/C charge) still left dies without a result. The model's output noise above the band and the packets' charge make a comparator near its level read high and low in turn for many pairs when d is small. The other comparator then tripped on one high read and turned the walk back, and a single low read inside the landing past its level armed it early, which voided walks at 0.03 %. A comparator now arms only after 16 low reads running, and the first trip and any trip of the other comparator need 16 high reads running.

## Confirmation shortened the first span
Confirming the first trip with 16 high reads put it 15 pairs after the crossing, and the first span, counted from that trip, came out 15 pairs short of the second. At d = 0.3 % (K near 333) that is close to the tolerance of 1 + K/16, and with the packets' noise the spans voided. The span after a confirmed first trip now starts at 15, so it counts from the first of the 16 reads. The extra packet moves the output by one step whenever it comes, so the next trip falls where it would have fallen after a trip at that first read. The sweep above then gave a result on all 224 dies, with an SNDR of 60 dB or more.

## Decks ran two threads each
ngspice evaluates its devices on two threads unless a deck sets num_threads, and only the noise, drift, overload and autozero_live decks set it. With eight decks at once on eight cores, the packet runs took about 163 s each instead of about 90 s, and the clean-clone CI run of 1cc51ac took 57 minutes and 410 CPU-minutes against 45 minutes and 240. Every deck now sets num_threads=1. A packet deck at tt alone then takes 97 s of CPU time instead of 164 s, in 97 s instead of 89 s, and gives the same figures to the last digit.

## Autozero too short after a fast power-up
The README asked for 2 us of autozero after the supplies settle. With the supplies, references and bias rising together in 0.2 us, the common-mode loop had not settled when az opened after 2 us. The output common mode was still about 0.48 V below vcm at tt and 1.1 V above it at ss_cold, and the comparators stored their offsets there. On 30 mismatch samples the input-referred offset reached 11.2 mV at tt and 61 mV at ss_cold in range 2 (|mean| + 3 sigma), and in range 8 some comparators never tripped. After 3 us every corner meets the 3 mV row. The packet, drift and re-centre benches had opened az 1 us after an operating point taken with the CMFB sense node clamped, shorter than the power-up run shows to be needed. The README now asks for 3 us, and those benches, the live-input autozero bench and the whole-calibration deck hold az that long. In the CI run of 6b1223f that took the packet bench's worst offset from 2.43 mV (range 2, ff_hot) to 1.06 mV (ss_cold), its uncalibrated match from 0.216 to 0.037 % in range 2 and from 0.101 to 0.050 % in range 8, and cal_error from 0.037 to 0.010 %, so most of the ff_hot spread had come from the short autozero.

## Power-up bench read a trip at 0 V
The first power-up deck took its logic threshold as half of vddd's DC value, as the packet bench does. With vddd a ramp from 0 V, that value is 0 V, so every comparator output crossed the threshold at its first glitch and the up trip read 0.17 V instead of 0.30 V. The deck now takes half of vddd's largest value.

## Power-up operating point overflowed the kit resistor
Even with every source at 0 V, the first Newton steps of the power-up deck's operating point overflowed the voltage coefficient of a res_xhigh_po segment in 4 of 90 mismatch samples, and signoff voided those runs. The deck now starts its operating point by source stepping, as the channel fixture does, and the rerun lost no sample.

