Design review
=============

The Kudra plan was reviewed before any design work by reviewers who had no part in it and read only the specification and the plan. A second reading of the plan added four more cases (S1 to S4). Once the lane was built, the design as built (``doc/design.md``) was reviewed again in the same way by a reviewer who read only the specification and that note, which gave D1 to D3. Every case below was worked by hand, with no circuit simulation. The fix went into the design, and the last column names the test or run that now covers it. Where that part is not built yet, the row says so, and the part stands in ``signoff/pending``.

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
     - Not built yet (eye scan).
   * - R7
     - Entering or leaving the scan moved the data code by 16 in one core cycle, which can put a runt pulse on ``DCLK`` and so on the logic's clock.
     - breaks the logic at every scan entry
     - A slew limiter moves each interpolator one code per core cycle, the shorter way round, and flips a polarity only in a cycle of its own at zero branch weight.
     - Logic bench assertions on both rules. ``pi`` bench row ``pi_shortest_pulse`` while the codes cross a quadrant in that sequence.
   * - R8
     - The CPU budget counted the lane only and assumed 1 s a bit.
     - eats the CI time
     - The lane deck is timed at tt and ss, and the sampler bench finds its figures in one run per sample.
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
     - Not built yet (eye scan).
   * - S3
     - The timing of ``DATA`` and ``EDGE`` against ``CLK200`` was undefined, so the logic could capture words while they change.
     - corrupts words in the assembled slice
     - Words change near ``CLK200``'s falling edge. Their delay from ``CLK200`` is measured on transistors at each corner and becomes the logic's input delay.
     - ``demux`` bench figures ``word_delay_min_ns`` and ``word_delay_max_ns``. The SDC is not built yet (flow).
   * - S4
     - A self-synchronising PRBS checker reads a stuck-at-0 data stream as error-free, so the eye scan shows an opening outside the eye.
     - false eye outside the signal
     - Seed the checker at the locked centre and let its reference run freely, and reject an all-zero seed.
     - Logic bench case ``prbs_checker``: injected errors counted exactly, about half the bits counted on a stuck-at-0 stream, and an all-zero seed refused. The eye scan is not built yet.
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
     - ``retimer`` and ``demux`` benches and the lane at every corner. The internal clock slew and the hold margin of the same-edge transfers are not printed yet.

