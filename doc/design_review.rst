Colfold design review
=====================

The plan was read by reviewers who had no part in it, with only the
specification, the limits and the plan. Each finding below came with a
failing case worked by hand. A second reading of the plan added the cases
numbered R1 to R5, the review of the comparator offset storage (Revision 2
of the plan) added C1 to C5, and the review of the step calibration after
autozero (Revision 3) added K1 to K5, K6 came from model runs of the built
calibration, and P1 from a power-up run of the built channel. The table
gives the fix and the test or run that covers it. Where the covering part is
not built yet, the case stands on the list in ``signoff/pending`` and the
covering work is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With Cf from sump to outp the stage inverts, so an up fold drove the
       output further out, it folded again at once and clipped (about 31
       folds on a 6-fold ramp).
     - critical
     - Cf joins sump to outn and sumn to outp, so the channel is
       non-inverting and the count rises with the input. The up comparator
       (outp) starts conp.
     - The packet bench fails when a fold moves the output away from 0 V.
       The four ramp benches count exactly 6 folds at every corner.
   * - 2
     - A sub-ns bottom-plate edge kicks the output 62 to 84 mV outward, and
       each single-ended comparator doubles its offset in the differential
       threshold, so the ramp peak reached 396 to 418 mV against 350 mV.
     - major
     - The bottom plates step through matched 200 kOhm poly resistors
       (about 10 ns). Connect and step start on the decision edge. The
       comparator delay budget is 15 ns.
     - Window rows of the four ramp benches at every corner. The packet
       bench prints ``kick_mv`` and the ramp benches print ``latency_ns``.
   * - 3
     - The 92nd fold of the sine row falls exactly at the end of the period,
       and az opens 60 to 80 ns after az_in falls, so a sine started at
       once counted 91 and shifted its centre.
     - major
     - The sine starts 100 ns after az opens, its PWL runs to T + 0.4 us,
       and folds stamped up to T + 0.25 us are counted.
     - ``function_folds`` and ``function_span`` at tt on transistors (sine
       bench). The model is not held to this count. Its 16-period record
       at 5 kHz in ``model_sndr`` prints its fold count.
   * - 4
     - With gm_aux = gm_main / 4 and A1 = 100 the autozero residue is
       0.42 mV at 3 sigma, an up/down mismatch of 0.46 % against 0.3 %.
     - major
     - gm_aux close to gm_main and a first-stage gain of 46 dB or more at
       every corner.
     - ``step_match_g2`` and ``step_match_g8`` from the packet bench (30
       samples at three corners). The stability bench prints ``a1_db``.
   * - 5
     - The offset-to-mismatch factor was stated as 0.4 % a mV.
     - minor
     - Corrected to 0.11 % a mV. The conclusion held.
     - None needed.
   * - 6
     - An input too large or too fast for the folds clips the output, can
       forward-bias the summing-node junctions and loses charge with no
       sign to the user.
     - major
     - The sequencer raises overload when both comparators are high, or
       when the same comparator is high at the first decision after a fold
       on two successive folds. It holds until the next autozero.
     - The overload bench runs range 8 with a range-2 full-scale input
       until overload rises, then an autozero and a 6.5-step ramp. Its
       rows (flag raised, flag cleared, exactly 6 folds, window) hold at
       every corner in CI.
   * - 7
     - A Ca/Cb mismatch and switch injection put common-mode charge on
       every fold, which could drift 138 mV over 1536 folds.
     - minor
     - Checked. The top-plate reset to vcm pulls the summing-node common
       mode back at every fold, so it settles near 4 mV.
     - ``make common-mode`` runs 2000 folds at ss_cold and ff_hot on the
       extracted core, outside CI, and doc/crossings.md records the
       summing-node common mode it read.
   * - 8
     - A straight-line drift fit in the SNDR figure hid the accumulation of
       up/down mismatch (69 dB with the fit, 28 dB without at 0.3 %).
     - minor
     - The row's figure removes offset only. The fitted figure is printed
       beside it.
     - ``model_sndr`` prints ``sndr_db`` with offset removed and
       ``sndr_drift_fit_db`` beside it, at every corner.
   * - 9
     - Unequal threshold and step turn the window into hysteresis, a third
       harmonic at -57 dBc for 25 mV.
     - minor
     - An up fold marks (n - 1) s + T_up and a down fold (n + 1) s - T_dn.
     - Reconstruction tests with T different from s (tests of
       ``colfold.reconstruct``), and ``sndr_calibrated_db`` of
       ``model_sndr``, which rebuilds with the corner's own T and s.
   * - R1
     - The offset rows left out the comparators. With the up comparator
       5 mV high and the down one 5 mV low at gain 2, every fold level is
       10 mV off at the output, 5 mV at the input, against 3 mV.
     - major
     - The packet bench includes both comparators and adds
       (T_up - T_dn) / (2 G) to the offset of every sample.
     - ``offset_g2`` and ``offset_g8`` from the packet bench, which reads
       both trip levels on slow output ramps (30 samples at three
       corners). The case held, and the comparators now store their
       offset (Revision 2 of the plan). The project's row
       ``threshold_g2`` holds the mean trip level under mismatch.
   * - R2
     - Sixteen full-scale periods hold 768 folds each way. A 0.03 %
       up/down mismatch drifts the rebuilt signal by 69 mV, which limits
       SNDR to 48 dB, and the budget's two terms together give 44 to
       47 dB.
     - major
     - The up/down match is held at 0.02 % (|mean| + 3 sigma) by a project
       row, and the residue Vres is cut at its largest source, the random
       charge of the autozero hold switches (see C1).
     - Project rows ``match_g2`` and ``match_g8`` (packet bench, 30 samples
       at three corners), and ``model_sndr`` with its own worst mismatch
       sample at every corner. Both miss and stand on the pending list.
   * - R3
     - 200 kOhm and 50 fF give 10 ns and rst lasts 40 ns, so 16 mV stays
       on the bottom plates and every fold after the first is 2 to 5 %
       short.
     - major
     - Switches bypass the bottom-plate resistors and their middle nodes
       while rst is high. The packet now stays in reset between folds, so
       the bypass holds the plates at rest for the whole idle time, and
       connect lasts seven clocks so that the plates settle at ss_cold.
     - The packet bench runs the sequencer's phases, and the project rows
       ``step_g2`` and ``step_g8`` hold the fold step within 1 % of 300 mV
       at every corner. The ramp benches fold with the real sequencer.
   * - R4
     - Autozero on a live input stores that input as the new zero, so every
       later reading is offset by it.
     - major
     - Fold levels are relative to the differential input when az opens.
       The user guide says so, and the reconstruction is to take that
       input as an argument.
     - The README states the rule, the reconstruction takes the input at
       az as the ``zero`` of its record, and the ``autozero_live`` bench
       (project row ``autozero_live_input``, every corner) autozeros at
       +0.4 V and reads the folds back through it.
   * - R5
     - The 24-bit stamp wraps after 0.336 s, and time taken as stamp x
       20 ns then runs backwards.
     - minor
     - The stamp counts modulo 2^24. The reconstruction unwraps it and a
       rollover event keeps long gaps countable.
     - The sequencer's ``stamp_wrap`` output, checked by the logic bench,
       and the reconstruction's unwrapping, with tests of a record that
       crosses a wrap and one that misses it.
   * - C1
     - Over 16 periods (1536 folds) the 0.060 % up/down match of the first
       channel drifts the rebuilt level by 69 mV at the input, so SNDR with
       offset removed is about 42 dB against 48 dB.
     - critical
     - The match must reach 0.02 % at |mean| + 3 sigma. Its largest
       simulated source was the random channel charge of the OTA's
       autozero hold switches and their dummies on 200 fF, which sets the
       residue Vres. The hold capacitors are now 800 fF and the dummies are
       gone. Slower crossbar gate edges were tried and made it worse.
     - Project rows ``match_g2`` and ``match_g8`` at 0.02 % (packet bench,
       30 samples at three corners), on the pending list with the kT/C
       arithmetic of Revision 3; the bench prints the injected charge of a
       fold (``injection_g2_ac``). Revision 3 calibrates the match after
       every autozero, and ``model_sndr`` takes every error at its row's
       limit with the calibration at every corner.
   * - C2
     - With the comparator plates at vthr = 0.80 V and vcm during az, the
       gates fall 0.14 V when az opens and the pair keeps 0.18 V of Vsd at
       ff_hot, which leakage over 3.2 ms takes into triode.
     - major
     - The plate references are vthp = 0.65 V and vthn = 0.35 V, centred on
       vcm, so the plates move only differentially.
     - The comparator bench prints the pair and tail margins at every
       corner; the ramp rows and the drift bench run at every corner.
   * - C3
     - 2.7 mV sigma per comparator gives 2.86 mV of offset at 3 sigma with
       the amplifier's 0.8 mV, against 3 mV.
     - major
     - Each comparator's trip level error is held to 2.0 mV sigma. The
       second stage stores its own offset as well (its gain transistor is
       diode-connected during az), which brings it to 0.5 to 0.7 mV.
     - ``offset_g2`` and ``offset_g8`` (30 samples at three corners), and
       the project row ``comparator_trip_sigma``.
   * - C4
     - A clocked 3.2 ms idle run takes 6 to 13 hours, and gmin at its
       default sets a leakage comparable to the real one.
     - major
     - A drift bench holds the controls static with no clock and lowers
       gmin, runs 3.2 ms in seconds and reads the trip levels with a slow
       ramp. The top plates drifted 81 mV at ff_hot in it, so the packet
       stays in reset between folds.
     - The drift bench at every corner in CI.
   * - C5
     - With independent comparators of 2.7 mV sigma, the backlash
       (T_up + T_dn) / 2 has 1.9 mV sigma, not the 1.4 mV that was stated.
     - minor
     - Restated for 2.0 mV sigma a comparator.
     - The project row ``threshold_g2`` (30 samples at three corners).
   * - K1
     - A nominal die has d near 0, so a calibration in every channel bench
       would walk to K_max (2^14 pairs of 26 clocks, 8.5 ms), days of
       co-simulation for each ramp and the sine, or the ramp would fall
       inside the pairs and the fold rows would fail.
     - critical
     - A calibration enable, latched with rng at autozero, is off in every
       transistor channel bench. The full calibration runs on the model in
       CI and once on transistors outside CI.
     - The re-centre bench's rows ``recentre_offset_g2``,
       ``recentre_offset_g8`` and ``recentre_trip`` at every corner, the
       ramp and sine rows unchanged, ``model_sndr`` with the calibration,
       and ``make calibration`` on transistors (doc/crossings.md).
   * - K2
     - Signal folds isolate near 0 V from both sides, so their level terms
       cancel, while a walk of pairs from 0 V isolates between 0 and
       -0.6 V for one sign of d. The long common-mode run walked 0.002 to
       0.004 % a pair at zero mismatch, the whole budget of the walk's
       error.
     - major
     - The walk keeps the output at the start of each pair in 0 to +T (the
       down comparator is read between the packets, the up comparator after
       the pair, and one extra packet follows each trip), so the packets
       isolate over -T to +T for either sign of d.
     - Project rows ``cal_error_g2`` and ``cal_error_g8`` at 0.004 % (packet
       bench: pairs at several output levels beside its folds, 30 samples at
       three corners).
   * - K3
     - The walk takes up to 17 ms at d = s / K_max, and with the record that
       is 20 ms after az_hold opened, while the drift rows covered 3.2 ms.
       The comparators' trip drift would extrapolate to about -5 mV.
     - major
     - K_max bounds the whole calibration. The comparators get their own
       hold line (``cmp_hold``) and store again at the re-centre. The drift
       bench's idle covers the longest calibration and the record, with a
       forced pair at each end.
     - ``drift_offset_g2`` and ``drift_offset_g8`` over the longer idle, and
       project rows ``match_drift_g2`` and ``match_drift_g8`` on the drift of
       d.
   * - K4
     - A moving input or an overload during a span changes the count
       silently, and an autozero clears overload, so an overload during the
       walk left no trace.
     - major
     - An overload, a trip of the other comparator after a full span, two
       spans that disagree, or an az_in request voids the calibration with a
       flag (``cal_void``) held to the next autozero. The input must stay at
       its autozero level while ``cal_busy`` is high. A walk that turns back
       before its first full span ends with no result and no flag.
     - Logic bench cases for each void cause, the turn-back and a reset
       during the walk; a reconstruction test of a ``cal none`` record.
   * - K5
     - Count and arithmetic slips: the resolution is 1 / K of d (0.0009 %
       at 0.3 %), 2^16 needs 17 bits, the plan did not say what K_max
       bounds, kT/C alone needs about 2.5 pF a side for 0.02 %, and the
       packet noise walk leaves about 69 to 71 dB with offset removed.
     - minor
     - Corrected in the plan. The count has 17 bits and K_max bounds the
       whole walk.
     - None needed.
   * - K6
     - With the step above the trip level, nudges and noisy reads left
       small d uncalibrated.
     - major
     - No nudge after a trip. Runs of 16 reads arm and confirm.
     - Logic walks at s - T of 1 to 3 mV. model_sndr with both backlash signs.
   * - P1
     - 2 us of autozero after a 0.2 us power-up left the output common
       mode up to 1.1 V from vcm, moving the fold levels.
     - major
     - Autozero of 3 us or more, held by the benches.
     - ``make power-up`` at three corners.
