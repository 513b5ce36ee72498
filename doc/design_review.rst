Design review
=============

The Kudra plan was reviewed before any design work by reviewers who had no part in it and read only the specification and the plan. A second reading of the plan added four more cases (S1 to S4). Once the lane was built, the design as built (``doc/design.md``) was reviewed again in the same way by a reviewer who read only the specification and that note, which gave D1 to D3. After the lane landed it was read again as built, and one fresh reviewer read the specification, the plan and this note and hunted faults between the parts still to come. That gave V1 to V6 and L1 to L5; only V6 was a simulation (one lane run at tt with a second PRBS7 seed and the inverted pattern, 0 errors, nothing to repair). The crossed corners (X1) are runs of every block's shortest bench at the corner crossings that the supply and temperature ranges allow. When the eye scan, the core-clock register on the words and the logic's constraints for the OpenROAD flow were added, a fresh reviewer read only the specification, the design note, the datasheet's start-up, register and eye-scan sections and the flow's SDC and configuration, and hunted faults in them by reading and recomputing, which gave E1 to E10. The slice as built was then read by three fresh readers on each side, with a clean-clone CI run, and a fresh reviewer read the specification and the plan for loss of signal, which gave T1 to T10, P1 to P5, H1 and H2; the rows that are covered stand below, and the others stand in ``signoff/pending``. When calibration was changed to turn the interpolators through a whole period at each trim, and the loop, start-up, eye scan and registers were repaired and sized, a fresh reviewer read only the specification and the changed plan of the logic and hunted faults in it by recomputing its cases, with two small behavioural models of the sweep and the loop outside the project, which gave C1 to C9. With the slice signed off, it was read again as built by three fresh readers (circuits and benches, the cost of the CI run, the logic and records), and a fresh reviewer read the specification and the changed plan (the clock path's second cut, clocks as the product gives them, the verification budget), which gave U1 to U13, Q1 to Q5 and H3 to H6. Rows U1, U4, U6, U7, Q1, Q4 and Q5 are covered below; the runs that cover them are block benches clocked through pi's own driver stages. Every other case below was worked out from the figures, with no circuit simulation. The fix went into the design, and the last column names the test or run that now covers it. Where that part is not built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The lane starts from an operating point with the source on its first bit, so the coupling capacitors store up to 100 mV that decays through the whole 127-bit window. A short coupling time constant instead gives 35 to 95 % PRBS7 baseline wander.
     - breaks the PRBS rows, eye height and agreement
     - The source holds both legs at the common mode through the operating point, then sends a balanced 1010 preamble. The coupling time constant is at least 140 ns at tt and 100 ns at ff. The model's pulse response carries the coupling high-pass (a 524 ns window).
     - ``rx_term`` bench, rows ``coupling_time_constant`` and ``coupling_time_constant_typical`` at every corner. The lane at every corner.
   * - R2
     - Calibrating against a dummy pair leaves the main pair's offset in service, and with rising-edge-only votes an edge threshold offset moves the lock point. A stuck ``CAL`` lets a wrong trim be accepted.
     - eats sampling margin
     - ``CAL`` ties the CTLE gates to ``VCM`` behind the coupling capacitors with the tail on, so the whole path is trimmed. The logic accepts a sampler only when its count runs from under 10 % to over 90 % with the crossing off the ends.
     - ``rx_term`` bench, row ``cal_rejection``. Logic bench cases ``calibration_failure_<corner>`` (an offset beyond the trim's reach, and ``CAL`` stuck low) on every corner's table, row ``logic_calibration_failure``.
   * - R3
     - ``DCLK`` also clocks the retimer, the demultiplexers and the divider, so the data clock lags the edge clock and the data samples land off centre.
     - breaks sampling margin
     - Each interpolator has a sampler branch and a logic branch, and the edge interpolator's logic branch carries an equal dummy load.
     - ``pi`` bench, rows ``pi_data_edge_skew`` and ``pi_half_skew`` at every corner.
   * - R4
     - The model placed the sampling phase at code times plus INL and left out the absolute clock-path delay, so at ss and ff the transistor samplers land near the crossing.
     - breaks PRBS and eye height at ss
     - The model works in absolute time, with the clock path per code measured on transistors with the lane's loads and the sampler aperture measured against its real clock.
     - Lane rows ``model_sampling_instant`` (transistor data clock against the model's instant) and ``lane_vote_bracket`` (transistor edge votes turn from early to late across the model's lock code) at every corner.
   * - R5
     - The edge sample of half 1 had only 250 ps to reach the data clock capture and was taken a cycle late, so odd edge bits paired with the wrong data bits.
     - breaks the bit order the detector relies on
     - Each stream is captured on the next rising edge of its own clock, then moved to the data clock with at least 500 ps of setup, at fixed latencies.
     - ``retimer`` bench at every corner (1 mV input and large input), row ``retimer_errors``. The lane's edge check (S1).
   * - R6
     - The eye scan froze the phase accumulator, so at 200 ppm every scan point smeared.
     - breaks the eye scan off frequency
     - The scan holds only the votes, and the frequency path keeps integrating.
     - Logic bench cases ``eyescan_200ppm_<corner>`` on every corner's table: the votes are held and the frequency register keeps integrating, and the loop's phase moves at most 0.35, 0.16 and 0.47 code within a held interval at tt, ss and ff.
   * - R7
     - Entering or leaving the scan moved the data code by 16 in one core cycle, which can put a runt pulse on ``DCLK`` and so on the logic's clock.
     - breaks the logic at every scan entry
     - A slew limiter moves each interpolator one code per core cycle, the shorter way round, and flips a polarity only in a cycle of its own at zero branch weight.
     - Logic bench assertions on both rules. ``pi`` bench row ``pi_shortest_pulse`` while the codes cross a quadrant in that sequence.
   * - R8
     - The CPU budget counted the lane only and assumed 1 s a bit.
     - eats the CI time
     - The lane deck is timed at tt and ss, and the sampler bench finds its figures in one run per sample. The layout fault aims at LVS and takes 6 s. With the drawn pair the mismatch bench runs in both configurations, since the locked rows of each ask for it, and the clean-clone CI run took 2797 s, over the aim (open in ``signoff/pending`` as ``ci_wall_time``).
     - CPU seconds per lane bit and the CI wall time, recorded in the README.
   * - R9
     - The current column summed wrongly and left out the clock distribution.
     - minor
     - Table corrected.
     - The lane's ``energy`` row at tt.
   * - S1
     - No row checked ``EDGE``. With both edge streams one word clock late, the data compare and the vote balance still look right, and the CDR would never lock on silicon.
     - breaks lock on silicon, unseen by every row
     - Wherever ``DATA[k]`` equals ``DATA[k+1]``, ``EDGE[k]`` must equal them, across word boundaries too. Each mismatch counts in ``lane.errors``.
     - Lane bench, rows ``prbs_errors_typical`` and ``prbs_errors``, with the edge check at two edge codes (D1). A unit test that shifts the edge stream by two bits.
   * - S2
     - The eye scan runs open loop on the frequency register for about a million words, so a 1 ppm error drifts the phase by about 20 UI.
     - smears the eye scan
     - Return both offsets to zero after each point and let the loop relock, and bound the words of each held interval.
     - The held interval is 256 words by default (SCAN_HOLD), so the worst frequency-register error seen at 200 ppm (181 units of 2^-16 code a word) moves the phase by at most 0.71 code. Logic bench cases ``eyescan_200ppm_<corner>`` (under one code within a held interval, and at most 0.67 code from the mean lock with the dither included) and ``eyescan_service_<corner>`` (zero PRBS errors back in service).
   * - S3
     - The timing of ``DATA`` and ``EDGE`` against ``CLK200`` was undefined, so the logic could capture words while they change.
     - corrupts words in the assembled slice
     - Words change near ``CLK200``'s falling edge. Their delay from ``CLK200`` is measured on transistors at each corner and becomes the logic's input delay.
     - ``demux`` bench figures ``word_delay_min_ns`` and ``word_delay_max_ns``. The SDC is not built yet (flow).
   * - S4
     - A self-synchronising PRBS checker reads a stuck-at-0 data stream as error-free, so the eye scan shows an opening outside the eye.
     - false eye outside the signal
     - Seed the checker at the locked centre and let its reference run freely, and reject an all-zero seed.
     - Logic bench case ``prbs_checker``: injected errors counted exactly, about half the bits counted on a stuck-at-0 stream, and an all-zero seed refused. The eye scan seeds the checker at the locked centre: cases ``eyescan_seed_refused`` and ``eyescan_beyond_signal_<corner>`` (a threshold beyond the signal counts at least 40 % errors).
   * - D1
     - The lane ran one fixed edge code, and the edge check only looks at edge bits between two equal data bits. When the transistor edge instant sits a few picoseconds past every rising crossing, an edge stream delivered one bit late still matches at every checked bit, and all its votes read early. The vote balance and the model's sampling instant were printed but held by no row.
     - breaks lock on silicon, unseen by every row
     - During the PRBS the edge code steps from two codes below the lock to two above, through the product slew limiter. Two codes (31 ps) clear the spread of the rising crossings, which reaches about 30 ps at ss, so a one-code bracket was too tight. Votes must be mostly early at the lower code and mostly late at the upper one, the edge check runs at both codes, and the model's data sampling instant must lie within half a code of the transistor's.
     - Lane bench rows ``lane_vote_bracket`` and ``model_sampling_instant`` at every corner. Unit tests of the vote split and of a two-bit edge slip.
   * - D2
     - With ``CAL`` asserted during the 1010 preamble, 23 dB of rejection leaves about 3.9 mV at the CTLE gates at ss, or 8.4 mV at the samplers after the CTLE's 1 GHz gain. The half-rate samplers see it as a constant that differs by sampler, so calibration trims up to about 3.6 LSB off.
     - eats the offset budget and the stretch row
     - The trim search runs at two data codes 32 apart, which inverts the sampled preamble bit. The half-way code is found at each and their mean is taken, since the half-way point of the summed counts lands at one end of the flat stretch between the two and does not cancel the leak. The far end plays PRBS7 during calibration in the logic bench, and the model takes ``CAL``'s finite rejection.
     - Logic bench cases ``calibration_leak_1010`` and ``calibration_leak_prbs`` on the ss table with its ``CAL`` leak: the residual with the leak within one trim step of the residual without it.
   * - D3
     - The review took each cell's single clock pin inverter to drive all its flip-flops, which at the slow corner would give about 0.5 ns edges and 0.2 ns of skew on the same-edge transfers from ``div5`` and the retimer into ``demux5``.
     - would break the PRBS rows at ss
     - The drawn cells have a second local clock stage after the pin inverter (0.6u/1.2u in ``demux5``). The retimer and demultiplexer benches and the lane pass at ss and ff with the real loads.
     - ``retimer`` and ``demux`` benches and the lane at every corner. The hold margin of the same-edge transfers is printed and held by rows (V4). The internal clock slew is not printed yet.
   * - V1
     - Every trim in the lane was zero and no transistor sampler had mismatch, so the lane never met an offset.
     - hides the offset budget
     - The lane bench runs the product start-up of ``kudra_logic`` on the model at its corner and puts the trims and codes it found into the transistor deck. The nominal samplers need trims of 0 or 1 there, so the offset itself is judged with mismatch in the ``sampler`` bench, which trims by the logic's rule.
     - Lane at every corner (it prints the trims used). ``sampler`` rows ``sampler_offset``, ``trim_range_up`` and ``trim_range_down`` with 10 mismatch samples at every corner.
   * - V2
     - The trim units are minimum-size devices, and a mismatched major carry can open a step several LSBs wide, so half an LSB of residual is not guaranteed.
     - eats the offset budget
     - The mismatch bench prints the largest single-code step within two codes of the chosen code, and the row judges the residual after the search. The largest step seen is 10.5 mV at ff, one code from the chosen code of one edge comparator whose residual is 0.9 mV.
     - ``sampler`` bench figure ``trim_step_max_mv`` at every corner, 10 samples.
   * - V3
     - The model had no vertical noise, so its 1e-12 eye edges were too wide.
     - overstates the sampling margin
     - The front end's output noise from a ``.noise`` run at the corner and the residual offsets that the product calibration leaves on the model enter the statistical eye. The coupling tail's ISI beyond the window is taken as Gaussian.
     - ``model`` bench, row ``sampling_margin`` at every corner.
   * - V4
     - The same-edge transfers from ``div5`` and the retimer into ``demux5`` printed no hold margin, and ff is the hold corner.
     - could break the words at ff
     - The ``retimer`` and ``demux`` benches find the earliest change of each ``demux5`` flip-flop's D after the capturing edge at the cell's clock pin, and subtract the flip-flop's hold need, which a spare ``demux5`` in the same run measures by sweeping a data edge of each sign through its capture. The need is negative (about -95 ps at tt, -150 ps at ss, -55 to -71 ps at ff) because the master closes with the inverted clock. The smallest margin is 75 ps at ff, in the clean-clone CI run of the drawn pair (93 ps before, with schematic samplers).
     - Rows ``hold_retimer_to_demux``, ``hold_divider_to_demux`` and ``hold_divider_to_demux_bench`` at every corner. Stand-in tests of the measurement.
   * - V5
     - The lane deck ran at 1.8 to 2.3 s a bit and CI took 19 to 26 minutes before the model bench, the mismatch runs and the new logic cases were added.
     - breaks the 30-minute CI aim
     - See L5. The 127 compared bits are kept.
     - Each bench's wall time and the CI wall time in the README.
   * - L1
     - At ss ``CAL`` lets 8.4 mV of the 1010 preamble reach each sampler. Summing the counts of two data codes 32 apart gives exactly half over about five trim codes, so the half-way code lands at one end of that stretch, about 8.4 mV off.
     - eats the offset and timing budgets
     - The half-way code is found at each data code separately and the mean is taken. The far end plays PRBS7 during calibration in the model and the logic bench.
     - Logic bench cases ``calibration_leak_1010`` and ``calibration_leak_prbs`` on the ss table: 0 trim steps of shift against the residual without the leak. A single-sweep variant of the search, run outside the project, failed that case with 3 steps.
   * - L2
     - At ff the trim sweep spans far past the inner eye levels, so with ``CAL`` stuck low the count still runs from 0 to 100 % inside the eye and the 10 %/90 % rule alone accepts a trim up to 76 mV off. A bench on the ss tables alone passes.
     - defeats the stuck-``CAL`` protection at one corner
     - The count must also go from under 10 % to over 90 % within a window of codes (a register, 12 codes by default) set by the largest leak through ``CAL`` plus noise. Full-swing data needs 30 codes or more.
     - Logic bench case ``calibration_failure`` on the tables of all three corners: the sampler beyond the trim's reach is flagged alone, ``CAL`` stuck low flags all four, the trims stay at zero, and the flags are read from the status register.
   * - L3
     - At ss the 6-bit trim reached about 70 mV each way, short of the inner eye levels near 91 mV, so the eye scan's threshold could not reach the eye's top or bottom.
     - blinds the eye scan at ss
     - The trim is 7-bit sign-magnitude at the same LSB on all four comparators. The reach is at least 166 mV each way at ss over 10 mismatch samples. The step grows about 1.4 times from the centre to the ends of the range, which the eye scan must take into account.
     - ``sampler`` rows ``trim_range_up`` and ``trim_range_down`` at every corner, on the extracted pair since it was drawn (at least 185.7 mV each way at ss in the clean-clone CI run of the drawn pair). The eye scan marks points beyond the trim's reach as unreached, and at ss both vertical edges of the eye are reached: logic bench cases ``eyescan_opening_<corner>``, within 2.5 trim codes and 1 code of the model's statistical eye of the same table.
   * - L4
     - With falling edges only ever late, the rising-edge-only loop puts the data sampler half a UI after the rising crossings, off the centre of the eye, and the margin that assumed symmetric falling-edge jitter drops to about 0.1 UI.
     - breaks the sampling margin
     - One stated distribution for the model, the logic bench and the docs: every falling edge is late by 0 to 0.1 UI (uniform), and every edge carries 0.01 UI rms. The model chooses the edge-offset register value that centres the data instant under it (15 codes at every corner), start-up loads it, and the lane uses it.
     - ``model`` bench figures and row ``sampling_margin`` at every corner. Logic bench case ``jitter`` with the same distribution.
   * - L5
     - The lane bench was one serial chain at each corner, and a second configuration would start only after the first.
     - breaks the 30-minute CI aim
     - ``.ci/run`` starts every configuration side by side, beside the tests, each on its own cores (two for the drawn pair), and runs the tests at low priority. Inside the ``lane`` and ``model`` benches the block simulations run in parallel, each in its own folder with one ngspice thread. The logic bench runs once, under sign-off. The extracted lane was timed in the clean-clone CI run of the drawn pair at 2.25 to 2.90 s a bit, and that run took 2797 s, so the aim is missed and stays open.
     - Each bench's wall time and the CI wall time in the README.
   * - X1
     - The locked corners pair ss with 1.14 V, 105 C and worst-case passives, and ff with 1.26 V, -5 C and best-case passives, and the other crossings were never run. At ff, 1.14 V, 105 C the ``CAL`` switch leaks while the bias resistors are at their lowest, and the coupling time constant fell to 77 ns. At ss, 1.14 V, -5 C the shortest logic clock pulse is 345 to 349 ps, and 300 ps at ss with best-case passives, because the logic clocks are high for 60 % of the period.
     - breaks the coupling row hot and fast, and the interpolator pulse row at the slow crossings
     - Bias resistors of 166 kohm give at least 118 ns at every crossing. Two attempts on the interpolator's converter failed (one lost the clock at ss, one broke the codes). The third leaves the converter's first logic stage as it was and skews the second and third stages of the logic branch, which gives 392.8 ps at ss, 1.14 V, -5 C and 367.8 ps with best-case passives.
     - ``make crossed`` (``doc/notes/crossed-corners.md``). Rows ``coupling_time_constant_hot_fast`` and ``pi_shortest_pulse_cold_slow``. The case with best-case passives can't be a row, so ``make crossed`` stands in for it and its ``tool:`` entry stays in ``signoff/pending``.
   * - E1
     - A point at threshold offset -56 codes needs 56 core cycles of trim slew. The plan counted the settling words of ``CAL_CONFIG`` (4 by default) with no wait for the limiters, so 52 of 256 counted words would be taken at the wrong threshold, and the relock would overlap the return slew and draw one-sided votes.
     - high for the eye scan, as written in the plan
     - The logic already waits: a point settles only once both offsets have arrived (the data interpolator on its target and the trims at the point's offset), and the votes stay held on the way back until both are home, each followed by the settling words. The datasheet now says so.
     - Logic bench cases ``eyescan_opening_<corner>`` and the check that the interpolator controls stay legal through every scan.
   * - E2
     - The held interval's bound (256 words, 0.71 code) was close to the 0.64 code that the bench saw at ff and +200 ppm, and no -200 ppm scan was run.
     - medium, the stated bound had little room at ff
     - ``SCAN_HOLD`` resets to 128 words and two intervals a point, which keeps 5120 bits a point and bounds the drift at 0.35 code.
     - Logic bench cases ``eyescan_200ppm_<corner>`` and ``eyescan_minus_200ppm_<corner>`` (256 held words, at +200 and -200 ppm on every corner's table, the move within an interval below one code), and the reset value in case ``registers``.
   * - E3
     - The reset phase grid ran from -16 to +15 codes, so at tt and ff the right edge of the eye (+15.06 codes) had no closed point beyond it.
     - low
     - ``SCAN_PHASE`` resets to 33 points from -16.
     - Reset value in logic bench case ``registers``.
   * - E4
     - Held votes would unbalance the lock detector's windows, and a lane that had lost lock stayed in SERVICE and could be scanned.
     - medium
     - The lock detector freezes while the votes are held. A scan now needs SERVICE and ``locked``, and ends with status 6 when either falls, with the offsets brought home first.
     - Logic bench case ``scan_far_end_removed``: the far end's data removed during a point, every point counts errors, the scan ends with status 6, the lane reacquires and PRBS is clean after.
   * - E5
     - Setting ``prbs_loopback``, ``prbs_clear``, ``force_codes`` or ``force_trims`` during a scan would give a false map or a start-up with offset trims.
     - medium
     - Any of these ends the scan at once with status 6, offsets back to zero and the votes released. The scan's own settings are read at each point and are not latched, so they must not be written while it is busy, which the datasheet states.
     - Logic bench case ``scan_registers_written``: forced trims, forced codes, a PRBS clear and loopback written during a point each end the scan with status 6, and new scan settings written during a point take effect at the next count without overrun.
   * - E6
     - ``SCAN_HOLD`` with 0 words or 0 intervals would give every point zero errors.
     - low
     - The logic already refuses such a start with status 5.
     - Logic bench case ``scan_empty_refused`` (four empty settings, each read as status 5).
   * - E7
     - A phase offset of exactly 32 codes is a tie for the shorter-way slew limiter, which could go out one way and back the other and slip the word by 2 UI, so every later count would read about 50 %.
     - medium
     - A point at -32 codes is reported unreached and never applied. The grid's 6-bit phase wraps from +31 to -32, so +32 can't be reached either.
     - Logic bench case ``scan_point_minus_32``: the point at -32 is reported unreached and never applied, and the interpolator stays within 31 codes of the loop.
   * - E8
     - The divider stops in reset, so no logic on the core clock can release ``rst_n``, while the SDC timed its release against the core clock.
     - high for the integrator
     - ``rst_n`` is asserted at once and released through two ``CLK200`` registers, which feed every register of the logic. The SDC treats the port as asynchronous (``set_max_delay -ignore_clock_latency`` and no hold check), and the release from the synchroniser is timed as a normal path.
     - The logic bench's reset test (no unknown output) and the flow's recovery and removal checks at the slow and fast corners. Logic bench case ``reset_offsets`` releases ``rst_n`` at eight offsets across a ``CLK200`` period and gets the same start-up cycle for cycle with no unknown output.
   * - E9
     - The bus host is clocked from the ``clk_core`` port, but the bus budgets count from the core clock's mean arrival at the internal registers, and the port's latency against them is neither constrained nor reported.
     - medium for the integrator
     - Once the clock tree is built, the SDC puts a generated clock on the ``clk_core`` port and takes the bus budgets (4 ns either side, zero hold) against it (``doc/notes/flow-bus-clock.md``). At the slow corner the port's edge comes about 1.7 ns before the register file's clock.
     - The ``flow`` bench's setup and hold rows at the slow and fast corners, which now include the bus paths against the port's clock.
   * - E10
     - The datasheet gave the trim's reach from the untrimmed threshold. The scan counts from the calibrated trim, so at ss it reaches about 172 mV up and 178 mV down from the centre.
     - low
     - The datasheet gives both.
     - ``sampler`` rows ``trim_range_up`` and ``trim_range_down``.
   * - T1
     - The lane, model and pi benches shared block simulations through a store in the run folder, so one simulation served three benches' figures.
     - breaks the rule that every bench simulates what it judges
     - The store, its tests and its note are gone. The lane, model and pi benches each run the block simulations that they read, side by side, each in its own folder with one ngspice thread.
     - CI with each bench's wall time (README, Run time).
   * - T2
     - The sampler, aperture and retimer decks held the pair's inputs at an ideal 0.85 V, while the CTLE's output sits near 0.76 V at ss and 0.93 V at ff, so offset, trim step, aperture and clock-to-output were judged up to 90 mV from the real operating point.
     - the offset and trim rows were unproven at ss and ff
     - The three decks feed the pair from ``rx_term`` and ``ctle`` on ``bias``, with ``CAL`` asserted as during calibration, so the pair sees the CTLE's own output level and source impedance at the corner.
     - ``sampler`` rows at every corner, and the aperture deck inside the ``lane`` and ``model`` benches. The figures that moved are in ``doc/notes/operating-point.md``.
   * - T3
     - The pi bench biased the interpolators from an ideal 50 uA into a bench diode, and trims, weights and ``CAL`` came from ideal sources everywhere. The weight-32 trim line carries 64 gates.
     - an IP block stood in for, trim reach unproven
     - The pi bench takes its tail bias from ``bias`` on ``IREF``. Every control bit in the sampler, pi, lane and front-end decks is driven by a kit ``sg13g2_buf_1`` behind an estimated 300 um route (``bench/control_bit.sp``). With that driver the heavy trim lines dipped by up to 254 mV while the comparator evaluated and the trim ran backwards at code 32, so each magnitude bit now has a kit buffer inside the cell, sized with its weight, in the schematic and in the drawn pair (``doc/notes/sampler-trim-line-drive.md``).
     - ``pi`` rows and ``sampler`` rows at every corner, ``signoff/sampler_pair.toml`` (DRC, LVS, the mismatch row).
   * - T4
     - The lane had no mismatch, so the logic found zero trims at every corner and the trim DAC never carried data on transistors.
     - the trim path was unproven end to end
     - ``make lane-mismatch`` runs the lane at tt with two fixed mismatch samples. In one ngspice run each sample finds its four trims by the logic's rule, in short transients of the whole deck with ``CAL`` asserted, then carries PRBS7 with them.
     - The recorded run in the datasheet (Lane with mismatch), on the pair with its trim-line buffers: trims 0, 2, 1, 2 and 3, 0, 2, 2, 0 errors over 170 bits in each sample.
   * - H1
     - Transistor lanes at ss ran error-free at 50 and 30 mVppd launch, while the plan's sensitivity sat at the LOS clear level, so a link between the two could carry errors with LOS clear.
     - LOS could hide errors
     - The ``model`` bench prints ``sensitivity_mvppd``, the lowest launch at which the margin is still 0.15 UI with one trim step of residual on every comparator. The LOS thresholds are set against it when LOS is built.
     - ``model`` bench at every corner. The LOS rows are not built yet (``signoff/pending``).
   * - H2
     - The model's residual offsets came from comparators without mismatch (0.04 mV at ss), while calibration leaves up to one trim step.
     - overstated the margin at low amplitude
     - The statistical eye puts every comparator one trim step off zero, at the worst of the 16 sign combinations, with the step measured at the corner in the same bench.
     - ``model`` bench margin and sensitivity at every corner (``doc/notes/model-trim-residual.md``).
   * - T7
     - The README called the eye scan, the flow and the datasheet unbuilt, the datasheet's table marked met rows pending and left a missed stretch row unmarked, several figures named no run or an older one, and the aperture test that failed under an empty HOME and design-review cases E2 and E4 to E8 were on no list.
     - false statements
     - The README and the datasheet take every figure from the clean-clone CI run named in them, the datasheet's table is generated from that run's values and ``signoff/pending``, and every unmet item, E2 and E4 to E8 among them, stands in ``signoff/pending``.
     - The README and datasheet read against the clean-clone CI run that they name.
   * - T8
     - The flow's slack reader took ``NaN`` and ``inf`` as numbers, a test checked sign-off's own LVS and extraction verdicts, and 41 tests reran whole sign-off decks (14 to 42 s each), so ``make test`` took 2720 s.
     - a check that passes on garbage, forbidden tests, CI time
     - The reader refuses a slack that is not a finite number. The verdict tests are gone. Each deck's own ``.control`` block now runs on a small circuit with a known answer (``model/tests/deck_runs.py``), so no test reruns a deck. A missing noise output node now stops the noise deck.
     - ``model/tests/test_flow_report.py`` and the deck tests; ``make test`` took 70 to 83 s on one core.
   * - P4
     - The Verification budget summed to more than 30 minutes along sign-off's own chain (corner phase, then the flow, then the slowest fault).
     - breaks the CI aim
     - The runs were timed against their allowances and every cut that kept the figures was taken (``doc/notes/bench-time.md``, ``doc/notes/sampler-deck-time.md``). The pi sweep, the model bench's block simulations, the lane deck, the sampler sample and the retimer bench stay over their allowances, since every further cut moved a figure, and the cores are split so that sign-off's benches, the runs inside them and the tests add up to eight.
     - CI wall time in the README; the misses stand in ``signoff/pending``.
   * - T5
     - A ``stop`` in the first cycle of an eye-scan point (a ``next`` and a ``stop`` written back to back) sent the scan to WAIT with the votes held and the phase offset applied, so the CDR ran open loop while ``STATUS`` read locked, and only ``rst_n`` recovered it.
     - broke service after a scan
     - A ``stop`` at any cycle of a point, or an abort (leaving SERVICE, a loss of lock, forced codes or trims, loopback, a PRBS clear), brings both offsets home through the slew limiters with the votes held, and the scan reads busy until they are home and the settling words have passed. ``force_codes`` now holds the votes and the frequency register, the frequency register saturates at half a code a word so the limiter can follow it, and a loss of lock in SERVICE sends the sequencer back to ACQUIRE and is counted in ``STATUS``.
     - Logic bench cases ``scan_stop_sweep`` (a stop at each of the 67 cycles of a point, the first of MOVE included, with no miss), ``force_codes_release`` and ``lock_loss_reacquire``. On the RTL before the repair the stop sweep missed the first cycle and two cycles at the end of the point.
   * - T6
     - Calibration's two sweeps were 18 us apart, so at 200 ppm a 1010 far end turned through about 230 degrees between them and the leak no longer cancelled (up to three trim steps at ss on all four samplers).
     - ate the offset and lock budgets
     - Calibration now sweeps once, and at each trim both interpolators turn through a whole period (68 core cycles, the direction reversed at every trim) while the ones are counted, so every phase is counted as often as the phase one UI later and a periodic leak leaves the middle of the count curve in place. The half-way code comes from the area under the curve. CALIBRATE takes 9432 core cycles against 3604 before.
     - Logic bench cases ``calibration_leak_1010_200ppm`` and ``calibration_leak_1010_-200ppm`` on the ss table (no shift of the trims, flags clear), beside the cases at 0 ppm with 1010 and PRBS7.
   * - T9
     - The logic synthesised to about 11,000 cells for 1,200 flip-flops and the route took 36 minutes, half of CI. Time-out registers were 20 bits, the calibration turned four areas into trims in parallel, and ABC was timed at 3 ns.
     - broke the CI aim
     - Every register is sized to its function (16-bit time-outs, 12-bit settles, the PRBS count in words, the scan's error count at its reach, the lock detector's sums at the window's reach, register storage only for a field's bits), one divider shared by the four samplers turns the areas into trims, and ABC is timed at the core period with its area script. The floorplan has 35 % utilisation, a site of padding on each side of every cell, a 25 um core margin and less Metal2 for the global router, so setup repair reaches its target and the detailed route converges in four passes. The cell count is still about twice the 6,000 aimed at, which stands in ``signoff/pending``.
     - The ``flow`` bench prints the cell and flip-flop counts from synthesis: 10,470 cells and 1,192 flip-flops in the clean-clone CI run of commit 6b2ec95, with every flow row met. On that RTL ``tclsh flow/run.tcl`` took 336 s on three threads with nothing else running, and 672 s in the CI run, where it ran beside the lane benches on an oversubscribed machine (``signoff/pending``). ``doc/notes/flow-runtime.md`` has the run of each change.
   * - C1
     - In SERVICE at +200 or -200 ppm the codes are forced 4 codes off the lock for 1000 words and released. The far end moves 128 codes (4 UI) against the held clock, the loop comes back to a lock 4 bits away, no loss of lock is seen, and the free-running checker counts 64 of every 127 bits wrong with ``locked`` set.
     - medium
     - Releasing ``force_codes`` in SERVICE counts as a loss of lock: the sequencer goes back to ACQUIRE, the checker is reseeded in LOCK, and no PRBS word is counted while codes are forced.
     - Logic bench cases ``force_codes_release_*`` at 0, +200 and -200 ppm with holds of 1000 and 160 words (SERVICE again 530 words after the release, one loss counted, no error after). On the RTL before the repair the +200 ppm case stayed in SERVICE and counted 24952 errors.
   * - C2
     - The far end goes silent in SERVICE while the samplers pass noise on as random bits, so the votes stay balanced and no loss of lock is reported during the outage.
     - medium
     - Not repaired. The loss-of-signal detector of the plan (amplitude and activity) is the answer, and the reviewer's error-rate test in SERVICE would hold only for PRBS7 traffic. Both stand in ``signoff/pending``.
     - None yet.
   * - C3
     - ``rst_n`` asserted in SERVICE loads code 0 into the interpolator controls at once, so both polarity bits flip while both branches carry current, and the 1 GHz clock into ``div5`` and the demultiplexers can carry a pulse 0 to 375 ps wide.
     - medium until a transistor bench shows ``div5`` recovers
     - Not repaired. A reset that walks the controls to code 0 on ``CLK200`` would avoid the jump, and the transistor bench of one ``pi`` driving ``div5`` and a ``demux5`` through the jump comes first. It stands in ``signoff/pending``.
     - None yet.
   * - C4
     - ``force_trims`` written during CALIBRATE puts forced thresholds into the sweep's counts, and an accepted trim can come out 53 codes from the threshold with ``calibrated`` set.
     - low
     - Forced trims hold the sweep at its first trim, as forced codes do.
     - Logic bench case ``force_trims_calibrate``: no held cycle missed, and after the release the trims and flags equal those of a clean calibration in the same run.
   * - C5
     - The 44-bit word count read as two words can tear across a carry of the low word, putting the count off by 2^32 words.
     - low
     - A read of PRBS_WORDS_LOW copies bits 43:32 and the error count, which PRBS_WORDS_HIGH and PRBS_ERRORS then return. The datasheet gives the read order.
     - Logic bench case ``registers``: 0 torn reads of 8 across the carry, 3 of 8 on the RTL before.
   * - C6
     - An eye scan started as SERVICE is entered at 200 ppm can see about 520 units of frequency error, so a held interval of 128 words moves the phase by about 1.0 code instead of 0.35.
     - low
     - Stated as a limit: a scan must start at least 1024 words (10 us) after SERVICE is entered. The logic does not enforce it, which stands in ``signoff/pending``.
     - None; the figures are the reviewer's.
   * - C7
     - A lock window of 2^15 words needs 65536 words in ACQUIRE, more than the largest time-out, and from 2^10 words a one-UI slip stays below a quarter of a window's votes.
     - low
     - Writes of a window above 2^9 words are refused with ``reg_error`` and change nothing.
     - Logic bench cases ``registers`` (writes of 15 and 10 refused) and ``lock_window_largest_200ppm`` (SERVICE at 2^9 words, no loss). No case makes a one-UI slip at 2^9 words.
   * - C8
     - LOCK passes only on PRBS7, so a far end sending other data ends in FAULT with code 7.
     - low
     - LOCK_CONFIG bit 16 (0 after reset) lets LOCK pass on lock alone.
     - Logic bench case ``lock_without_prbs``: FAULT code 7 at the default, SERVICE with the bit set.
   * - C9
     - The register tables gave FREQUENCY no field or sign, so software could read -200 ppm as a large positive value.
     - low
     - The tables give 31:0, two's complement, sign-extended, as the logic already reads it.
     - Logic bench case ``frequency_200ppm`` at both signs (within 59 units of the expected value).
   * - U1
     - The sampler clocks' low time is the StrongARM's precharge. The sampler and aperture benches clocked the pair at an exact half period from bench inverters, while the first cut's converter gives about 150 ps less low time at ss.
     - offset and aperture at ss unproven
     - Both benches clock the pair through pi's own ``sck_driver`` stages with their wire load, at exactly the stated precharge time of 470 ps (``bench/clock_limits.sp``), checked within 2 ps in the same run. At 250 ps the drawn comparator did not reset at tt and ss, and at 450 ps it still left the ends of the trim range undecided at ss, so 470 ps is what it needs. The ``pi`` bench holds the shortest low time over every code against it. The first cut gives 325.0 ps at ss, so that row waits for the converter's second cut.
     - Rows ``pi_sampler_clock_low`` (pending at ss), ``sampler_offset``, ``trim_range_up``, ``trim_range_down`` and ``drawn_sampler_offset`` at every corner, the clean-clone CI run of commit b72a03b.
   * - U4
     - The retimer and demux benches drove ``DSCK`` and ``DLCK`` from one node, while in the product ``DLCK`` lags by 58 to 143 ps, so the hold margin of the retimer's first capture was too optimistic.
     - hold into the retimer unproven
     - The ``pi`` bench holds the longest ``DSCK`` to ``DLCK`` lag over every code at or below the stated 160 ps, and the retimer and demux benches clock their blocks through ``sck_driver`` and ``lck_driver`` at exactly that lag. At 160 ps the first capture had -42 ps of hold at ff and three bits came out a cycle early, so a delay stage of two L = 0.3 um inverters now stands ahead of each first capture (``doc/notes/retimer-first-capture-hold.md``).
     - Rows ``pi_clock_lag`` and ``hold_sampler_to_retimer`` at every corner, the clean-clone CI run of commit b72a03b.
   * - U6
     - A comparator's latch holds its last decision, so the spread that the sampler bench took for an artefact of its operating point is hysteresis.
     - up to 2.3 mV unnamed in the offset figures
     - Every measured decision follows one of a stated sign. Each threshold is searched after a 0 and after a 1, the worse of the two is the threshold, and the difference is printed as ``hysteresis_mv``. Many decisions in one transient also showed that the first decision after an operating point sees a trim step near 4 mV, where continuous clocking gives 6 to 8 mV, so the figures now follow continuous clocking (``doc/notes/sampler-product-clock-figures.md``).
     - ``sampler`` bench, every corner and sample, the clean-clone CI run of commit b72a03b.
   * - U7
     - The CI run of the first cut took 5589 s and about 24,000 CPU s, with the interpolator sweep run 13 times, the sampler samples twice and the CTLE fault at every corner, and fixed core shares left cores idle.
     - nothing more could land
     - The lane bench prints the locked model rows, the ``model`` bench runs at ss alone for ``model_margin_ss``, which the CTLE fault reruns, the samples run only in the slice's configuration, the sweep is one continuous deck with still bits held through their route, core shares follow ``nproc`` and a bench starts more ngspice runs only onto idle cores (``doc/notes/spare-cores.md``).
     - CI wall and CPU seconds in the README, the clean-clone CI run of commit dce76ea: 2199 s and 13,766 CPU s, still over 30 minutes (``ci_wall_time`` in ``signoff/pending``). The CTLE fault is not caught there, because the sampler deck stops under it (``doc/notes/ctle-fault-sampler-deck.md``).
   * - Q1
     - The budget took 350 CPU s for a continuous sweep and 1.2 CPU s a bit for the lane deck, below what the first cut measured.
     - the budget could not close
     - Allowances from measured times, fewer sweeps, still bits through their route. On a shared machine the continuous sweep took 713 to 1025 CPU s and the lane deck 3.2 CPU s a bit.
     - CPU seconds of every run in the README, the clean-clone CI run of commit b72a03b. Misses in ``bench_time_allowances``.
   * - Q4
     - One transient a decision cannot give many signed thresholds within the sampler's allowance.
     - coarse or costly offset figures
     - Every threshold is found by successive approximation inside one transient of about 210 clock cycles, each cycle serving the search that the last decision's sign selects. The trim reach is taken at codes 31 and -31, because at ss code -63 lies past what the CTLE delivers.
     - ``sampler`` bench CPU seconds in the README, the clean-clone CI run of commit b72a03b.
   * - Q5
     - The retimer and demux benches would need the code of the longest lag, which only the sweep finds.
     - a bench reading another's result
     - The precharge time and the lag are stated once in ``bench/clock_limits.sp``. The ``pi`` bench holds them over every code and the other decks clock their blocks at exactly those values.
     - Rows ``pi_sampler_clock_low`` and ``pi_clock_lag``, and a test that their bounds equal the stated values (``model/tests/test_clock_limits.py``).
   * - K1
     - The datasheet gave no order for the quadrature clocks. With ``CKQ`` ahead of ``CKI`` the interpolators turn the other way and reverse the loop's sign.
     - loop sign reversed
     - Datasheet, README and design note state the order.
     - Documents only.
