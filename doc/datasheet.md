# Kudra receive slice datasheet

Kudra is a 2 GBd NRZ receive slice in IHP SG13G2 1.2 V CMOS, made for the retiming chip of an optical module. It takes the limiting amplifier's output from two pads, terminates it in 100 ohm, equalizes it with one CTLE stage and samples it at half rate with four StrongARM comparators, a data and an edge comparator for each half. Two phase interpolators, fed by 1 GHz quadrature clocks, place the sampling clocks. The analog part, `kudra_afe`, delivers 10 data bits and 10 edge bits at 200 MHz, and the logic, `kudra_logic`, turns them into a 20-bit word at 100 MHz and closes the clock and data recovery loop.

The phase detector votes only on rising data transitions. Jitter that the far laser puts on its falling edges therefore cannot pull the sampling phase. Start-up, offset calibration, the CDR loop, a PRBS7 generator and checker, the registers and an out-of-service eye scan are all in the logic.

```
 bench source ─ RLGC channel ─ pad ┐                                  ┌─ DATA[9:0] ┐
 (200 mVppd, 60 ps)   (5 dB @1 GHz) 200 fF                              │  EDGE[9:0] │
                                   rx_term ─ ctle ─┬─ sampler_pair 0 ─┤            ├─ kudra_logic (100 MHz)
                                                   └─ sampler_pair 1 ─┘ retimer,  │   CDR, calibration,
                                                        ▲  ▲             demux5 ×4  │   start-up, PRBS,
 bench CKI/CKQ (1 GHz) ─ clk_receiver ─ pi (data) ──────┘  │   div5 ─ CLK200 ──────┘   registers, eye scan
                                       pi (edge) ──────────┘        ▲
                                   codes, trims, CAL ◄──────────────┴──────────────── kudra_logic
```

Every block of `kudra_afe` is a transistor-level cell. The comparator pair `sampler_pair` is drawn in Magic and instanced for both halves, and the other blocks are xschem schematics. `doc/design.md` describes the circuits and the logic in depth.

## Operating conditions

| Condition | Value |
|---|---|
| Supply `VDD` | 1.2 V within 5 % (1.14 to 1.26 V) |
| Temperature | -5 to 105 C |
| Line rate | 2 GBd NRZ (unit interval 500 ps) |
| Far end | 200 mVppd into a matched 100 ohm load, 50 ohm legs, 60 ps edges |
| Channel | RLGC ladder with skin and dielectric loss, 80 sections a leg, 5.05 dB differential loss at 1 GHz with the pads excluded |
| Pad and ESD | 200 fF at each pin |
| Clocks `CKI`, `CKIB`, `CKQ`, `CKQB` | 1 GHz quadrature, rail to rail, `CKQ` a quarter period (250 ps) after `CKI`, `CKIB` and `CKQB` their complements, all from a 50 ohm source with 60 ps 20-80 % edges |
| Reference current `IREF` | 50 uA |
| Frequency offset tracked | +-200 ppm between the far end and the clocks |

The channel is the project's own model of the module's flex, trace and package (`spice/channel.sp` and `spice/channel.param`, shared by the SPICE ladder and the Python model). No compliance with a standard is claimed.

The benches run at three corners, which pair the transistor corner with the passives' corner.

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt_1v20_27c | typical | 1.20 V | 27 C | typical |
| ss_1v14_105c | slow | 1.14 V | 105 C | worst case |
| ff_1v26_m5c | fast | 1.26 V | -5 C | best case |

## Ports

### `kudra_afe`

| Port | Direction | Meaning |
|---|---|---|
| `VDD`, `VSS` | supply | 1.2 V and ground |
| `RXP`, `RXN` | in | pads, each behind 200 fF of pad and ESD |
| `CKI`, `CKIB`, `CKQ`, `CKQB` | in | 1 GHz quadrature clocks, rail to rail, `CKQ` a quarter period (250 ps) after `CKI`, `CKIB` and `CKQB` their complements |
| `IREF` | in | 50 uA reference current |
| `CAL` | in | ties the CTLE inputs to `VCM` behind the coupling capacitors, for offset calibration |
| `PID_POL[1:0]`, `PID_WT[15:0]` | in | data interpolator: polarity of the I and Q branches, thermometer weight of the Q branch |
| `PIE_POL[1:0]`, `PIE_WT[15:0]` | in | edge interpolator, in the same form |
| `TRIM_D0[6:0]`, `TRIM_E0[6:0]`, `TRIM_D1[6:0]`, `TRIM_E1[6:0]` | in | sign-magnitude trims of the four comparators, bit 6 set to lower the threshold |
| `DATA[9:0]` | out | data word at 200 MHz, bit 0 earliest, even bits from half 0 |
| `EDGE[9:0]` | out | edge word, `EDGE[k]` sampled between `DATA[k]` and `DATA[k+1]` |
| `CLK200` | out | word clock for the logic |

An interpolator code runs from 0 to 63 over one 1 GHz period, so a step is 5.625 degrees (15.6 ps). In this clock order a higher code places the sampling clocks later and a late edge sample lowers the code, so a `CKQ` ahead of `CKI` would reverse the loop's sign. The interpolators give a clock whatever their control word, so `CLK200` runs as soon as the bench clocks do and the logic's reset can act before any code is written. The words change near the middle of the `CLK200` period (rows `word_change_after_clock` and `word_change_before_clock` of the results), and the logic captures them on the next rising edge.

### `kudra_logic`

The register bus runs on `clk_core`, which is `CLK200` divided by two. Reset is active low. It is asserted at once and released on a `CLK200` edge through two synchroniser registers, so `rst_n` may be released at any time, and `clk_core` runs only once it is.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `clk200` | in | 1 | `CLK200` from `kudra_afe` |
| `rst_n` | in | 1 | reset, active low |
| `data_in`, `edge_in` | in | 10 each | `DATA` and `EDGE` |
| `cal` | out | 1 | `CAL` |
| `pid_pol`, `pie_pol` | out | 2 each | interpolator polarities |
| `pid_wt`, `pie_wt` | out | 16 each | interpolator weights |
| `trim_d0`, `trim_e0`, `trim_d1`, `trim_e1` | out | 7 each | comparator trims |
| `clk_core` | out | 1 | core and register bus clock, 100 MHz |
| `reg_address` | in | 8 | word address |
| `reg_write_data` | in | 32 | write data |
| `reg_write`, `reg_read` | in | 1 each | strobes |
| `reg_read_data` | out | 32 | read data, two cycles after the strobe, since the bus is registered before it is decoded |
| `reg_error` | out | 1 | access outside the map, or a write to a read-only register |

## Start-up and calibration

After reset the sequencer starts by itself, because `enable` resets to 1. It walks through the states below, each with its own time-out in core cycles of 10 ns. If a time-out runs out first, the sequencer stops in FAULT and keeps that state's code in `STATUS` until a `restart` is written. A `restart` starts the sequence again from RESET in any state, and clearing `enable` sends it to IDLE. If lock is lost in SERVICE, the sequencer goes back to ACQUIRE and acquires afresh, with the time-outs of ACQUIRE and LOCK, and `STATUS` counts the event.

| Code | State | Waits for | Settle (default) | Time-out (default) |
|---|---|---|---|---|
| 0 | IDLE | `enable` | | |
| 1 | RESET | both interpolators on the start code and on start code plus edge offset | | 1000 (10 us) |
| 2 | BIAS | the settle time, then a 0 and a 1 anywhere in the data words | 1000 (10 us) | 5000 (50 us) |
| 3 | CAL_SETTLE | `CAL` asserted for the settle time | 100 (1 us) | 1000 (10 us) |
| 4 | CALIBRATE | the calibration sweep | | 20000 (200 us) |
| 5 | COUPLING | `CAL` released for the settle time, so the coupling capacitors settle | 100 (1 us) | 1000 (10 us) |
| 6 | ACQUIRE | lock | | 50000 (500 us) |
| 7 | LOCK | the PRBS checker seeded and then error-free for 16 words | | 5000 (50 us) |
| 8 | SERVICE | stays here while locked, counting PRBS bits and errors from zero, and goes back to ACQUIRE if lock is lost or `force_codes` is released | | |
| 15 | FAULT | a `restart` | | |

On the typical corner's model table the whole start-up, calibration included, takes 11169 core cycles (112 us) and ends with `STATUS` at 0x00000e08, in the run `tclsh tb/logic.tcl startup tests/cases/logic/table_tt_1v20_27c.txt build/startup/tt_1v20_27c 16` on the RTL of commit 6b2ec95. CALIBRATE takes 9432 of them, on every corner's table. The ss and ff tables give the same count and the same `STATUS` in the logic bench (`tclsh tb/logic.tcl all`, cases `startup_<corner>`). `CAL` leaves the logic from a register, so it rises and falls one core cycle after the state changes.

Calibration runs through the whole path. While `CAL` ties the CTLE gates together, all four trims sweep together from -63 to +63, and both interpolators turn one code a core cycle, the other way round at each code. At each code the logic waits 4 words and then counts each comparator's ones over one whole turn (68 words). What the far end leaks through `CAL` shifts a comparator's threshold by an amount that depends on the sampling phase, and a 1010 pattern gives the opposite shift one UI later. Over a turn every phase is counted as often as the phase one UI later, so the leak widens the count curve without moving its middle, also when the far end is 200 ppm off. We take the half-way code from the area under the count curve. A comparator is accepted only if its count falls from over 90 % to under 10 % within the calibration window (12 codes by default) and away from the ends of the range. A comparator that fails keeps a zero trim and is flagged in `STATUS`, and the sequence goes on. The sweep starts again from its first code while `force_codes` or `force_trims` is set, so no trim is ever taken from forced thresholds. The default time-out covers the sweep at every setting of `CAL_CONFIG` (9432 + 11 x 128 = 10840 cycles with 15 settling words, each word adding 128).

The far end may send live data during calibration. The logic bench and the model feed it PRBS7 there, through the leak that `CAL` leaves at the corner.

`STATUS` shows where the sequence is and how it ended. For example, a clean start-up reads 0x00000e08 (SERVICE, locked, calibrated, PRBS seeded). A time-out in CALIBRATE reads 0x0000094f (FAULT, time-out code 4, fault, PRBS seeded), as in the logic bench's case `timeout_state_4`. The checker seeds itself from the first word with a one in its last seven bits, so the seeded bit is set whenever data has reached it since reset, even through the leak of `CAL`. A flagged D0 comparator sets bit 16 in either case. `locked` follows the lock detector in ACQUIRE, LOCK and SERVICE. The detector is frozen while the eye scan holds the votes and while codes are forced, because neither says anything about the loop's own lock.

When lock is lost in SERVICE, for example because the far end stopped sending, the sequencer returns to ACQUIRE and adds one to the count of losses in bits 23:20, which saturates at 15. The lane then acquires again as at start-up, reseeds the checker in LOCK and clears the PRBS counts as it enters SERVICE. A lane that has lost lock once and acquired again reads 0x00100e08. If the far end stays away, ACQUIRE times out into FAULT, and after a second loss that reads 0x00200d6f (FAULT, time-out code 6, fault, calibrated, PRBS seeded, two losses). Clearing `force_codes` in SERVICE counts as a loss of lock in the same way, because a far end off frequency slips against the held clock (4 UI in 1000 words at 200 ppm) and the loop would come back to a lock point whole bits away from the checker's seed. A `restart` or a `prbs_clear` clears the count. In the logic bench on the typical table, with the far end's data removed for 1000 words, lock fell and ACQUIRE was entered 249 words after the removal, and the lane was back in SERVICE 297 words after the data returned.

## Registers

Addresses are word addresses on the `kudra_logic` bus. A read or a write outside the map, a write to a read-only register, and a write of a lock window above 9 to LOCK_CONFIG assert `reg_error` for one cycle and change nothing. A read outside the map returns zero. Pulse bits clear themselves after one cycle and read back as zero. Each field holds only the bits listed, and the other bits of a word read as zero, so a time-out reaches 65535 cycles (655 us) and a settle time 4095 cycles (41 us).

| Address | Name | Fields | Reset | Access |
|---|---|---|---|---|
| 0x00 | CONTROL | 0 `enable`, 1 `restart` (pulse), 2 `force_codes`, 3 `force_trims`, 4 `prbs_loopback`, 5 `inject_error` (pulse), 6 `prbs_clear` (pulse) | 0x00000001 | rw |
| 0x01 | STATUS | 3:0 state, 7:4 time-out code (0 for none), 8 fault, 9 locked, 10 calibrated, 11 PRBS seeded, 12 seed refused, 19:16 calibration flags of D0, E0, D1, E1, 23:20 losses of lock in SERVICE (saturating, cleared by `restart` or `prbs_clear`) | 0x00000000 | ro |
| 0x02 | LOOP | 3:0 proportional shift, 7:4 integral shift, 13:8 edge offset, 21:16 start code | 0x000010d5 | rw |
| 0x03 | FORCED_CODES | 5:0 data code, 13:8 edge code | 0x00001000 | rw |
| 0x04 | FORCED_TRIMS | 6:0 D0, 14:8 E0, 22:16 D1, 30:24 E1 | 0x00000000 | rw |
| 0x05 | CAL_CONFIG | 6:0 window in codes, 15:12 settling words after each change | 0x0000400c | rw |
| 0x06 | LOCK_CONFIG | 3:0 log2 of the lock window in words (0 to 9), 15:8 error-free words before SERVICE, 16 pass LOCK on lock alone, without the PRBS7 check | 0x00001008 | rw |
| 0x08 | BIAS_SETTLE | 11:0 settle time of BIAS in core cycles | 1000 | rw |
| 0x09 | CAL_SETTLE | 11:0 settle time of CAL_SETTLE | 100 | rw |
| 0x0a | COUPLING_SETTLE | 11:0 settle time of COUPLING | 100 | rw |
| 0x11 | LIMIT_RESET | 15:0 time-out of RESET in core cycles | 1000 | rw |
| 0x12 | LIMIT_BIAS | 15:0 time-out of BIAS | 5000 | rw |
| 0x13 | LIMIT_CAL_SETTLE | 15:0 time-out of CAL_SETTLE | 1000 | rw |
| 0x14 | LIMIT_CALIBRATE | 15:0 time-out of CALIBRATE | 20000 | rw |
| 0x15 | LIMIT_COUPLING | 15:0 time-out of COUPLING | 1000 | rw |
| 0x16 | LIMIT_ACQUIRE | 15:0 time-out of ACQUIRE | 50000 | rw |
| 0x17 | LIMIT_LOCK | 15:0 time-out of LOCK | 5000 | rw |
| 0x20 | CODES | 5:0 loop data code, 13:8 loop edge code, 21:16 data interpolator code, 29:24 edge interpolator code | 0x10001000 after reset | ro |
| 0x21 | TRIMS | trims in use, laid out as FORCED_TRIMS | 0x00000000 | ro |
| 0x22 | FREQUENCY | 31:0 frequency register in 2^-16 code a word, two's complement, sign-extended | 0x00000000 | ro |
| 0x23 | PRBS_ERRORS | 31:0 error count, saturating, as copied at the last read of PRBS_WORDS_LOW | 0x00000000 | ro |
| 0x24 | PRBS_WORDS_LOW | 31:0 of the 44-bit count of checked words, saturating. A read copies bits 43:32 and PRBS_ERRORS | 0x00000000 | ro |
| 0x25 | PRBS_WORDS_HIGH | 11:0 bits 43:32 of the word count, as copied at the last read of PRBS_WORDS_LOW | 0x00000000 | ro |

The edge offset resets to 16 codes (90 degrees, half a UI). Start-up loads the value that the model chooses for the corner, which was 15 at every corner in the run of the results table. Forced codes pass through the same slew limiters as the loop's codes, which move one code a core cycle and flip a polarity only while that branch carries no weight. While `force_codes` is set the loop sits on the forced data code with its votes and its frequency register held, so when it is cleared the loop takes over from that code without a jump and pulls back to its lock at most one code a word. In SERVICE the release also counts as a loss of lock, and no PRBS word is counted while the codes are forced. `prbs_loopback` feeds the checker from the internal generator, and `inject_error` flips one bit of its next word, so the checker can be tested in place. The checker counts words of 20 bits, so the number of checked bits is 20 times the word count, which saturates after about 49 hours at 100 MHz. Read PRBS_WORDS_LOW first, then PRBS_WORDS_HIGH and PRBS_ERRORS, so the three values belong to the same cycle even when the low word carries between the reads.

FREQUENCY is a signed word, so at -200 ppm it reads close to 0xFFFFDF3B (-8389 units, 0.128 code a word). A far end that sends anything but PRBS7 never passes the PRBS step of LOCK and ends in FAULT with code 7, unless LOCK_CONFIG bit 16 is set, which lets LOCK pass on lock alone. The lock window in LOCK_CONFIG goes up to 2^9 words. Two windows must fit in ACQUIRE's time-out, and at 2^9 words a slip of one UI still unbalances a window (0.40 of its votes against a limit of 0.25), which it would not at 2^10.

## Eye scan

The eye scan measures the eye the data comparators see, out of service, with the lane's own PRBS7. It is started by a write of `start` to SCAN_CONTROL on a locked lane in SERVICE, and is refused (status 5) otherwise, with the PRBS loopback on, or with an empty grid, a held interval of zero words or zero intervals a point (case `scan_empty_refused`). Start a scan no sooner than 1024 words (10 us) after SERVICE is entered. Until then the frequency register may still be settling, and a held interval can move the phase by up to about 1.0 code instead of 0.35. The logic does not enforce this wait.

First the PRBS checker is seeded from the data stream at the locked centre, and from then on its reference runs freely. A stuck data stream therefore counts as errors, never as an open eye, and an all-zero seed is refused (status 4) after 16 words. At each point of the grid the scan holds the phase detector's votes while the frequency register keeps adding into the phase accumulator, so the lane goes on tracking a frequency offset during the point. It adds the point's phase offset to the data interpolator's code and the threshold offset to the trims of D0 and D1. Both move through the slew limiters, one code a core cycle. Once both have arrived and the settling words of CAL_CONFIG have passed, the errors are counted over the held words. Both offsets then return to zero, the votes stay held until they are home and the settling words have passed again, and the votes run for the relock words before the next point.

A held interval is 128 words by default, and a point takes two. At 200 ppm the frequency register stays within 181 units (2^-16 code a word) of the true offset, so an interval moves the phase by at most 128 x 181 / 65536 = 0.35 code. A point whose phase offset would be exactly half the period (-32 codes) is reported unreached, because the slew limiter could take it out one way and back the other. A trim beyond plus or minus 63 codes cannot be reached. Such a point is marked unreached and never counted, so an eye edge beyond the trim's reach shows as unreached and not as an opening. The trim reaches at least 185 mV either way from the untrimmed threshold at ss on the drawn pair (`trim_range_up` and `trim_range_down` in the results). The scan counts from the calibrated trim, so from the centre it reaches about 172 mV up and 178 mV down at ss, still past the inner eye levels near 95 mV. The trim step is smallest near code 0 and about 1.4 times larger at the ends of the range, so thresholds in millivolts come from the measured trim transfer, not from a mean step.

After each point the scan waits, in service, for `next` (or `stop`), so software can read the point's count. A `stop` during a point brings both offsets home with the votes held and lets the loop relock before the status reads 6. The scan also ends with status 6 when the lane leaves SERVICE or loses lock, or when `prbs_loopback`, `prbs_clear`, `force_codes` or `force_trims` is written. Its offsets then return to zero through the slew limiters with the votes held, which takes at most about 140 core cycles (126 trim codes and the settling words), and the status reads busy until they are home, so PRBS counting in service never takes a word sampled at an offset. The scan registers are read at each point, so they must not be written while a scan is busy.

| Address | Name | Fields | Reset | Access |
|---|---|---|---|---|
| 0x40 | SCAN_CONTROL | 0 `start`, 1 `next`, 2 `stop` (pulses) | 0x00000000 | rw |
| 0x41 | SCAN_PHASE | 5:0 first phase offset (signed codes), 11:8 step, 22:16 number of points | 0x00210130 (-16, 1, 33) | rw |
| 0x42 | SCAN_THRESHOLD | 7:0 first trim offset (signed codes), 11:8 step, 22:16 number of points | 0x001108c0 (-64, 8, 17) | rw |
| 0x43 | SCAN_HOLD | 11:0 words of each held interval, 23:16 held intervals a point | 0x00020080 (128, 2) | rw |
| 0x44 | SCAN_RELOCK | 11:0 voting words after each held interval | 0x00000040 | rw |
| 0x48 | SCAN_STATUS | 3:0 status (0 idle, 1 busy, 2 point ready, 3 done, 4 seed refused, 5 refused, 6 stopped), 4 this point unreached, 5 some point unreached | 0x00000000 | ro |
| 0x49 | SCAN_POINT | 6:0 phase index, 14:8 threshold index, 21:16 loop data code when the count began | 0x00000000 | ro |
| 0x4a | SCAN_ERRORS | 24:0 errors of the point | 0x00000000 | ro |
| 0x4b | SCAN_OFFSETS | 15:0 phase offset, 31:16 threshold offset (both signed) | 0x00000000 | ro |

A point counts 20 bits a word, so the default of two intervals of 128 words is 5120 bits and the smallest rate it can show is about 2e-4. Its error count can't overflow, since the largest point (255 intervals of 4095 words) holds at most 20,884,500 errors. For example, the default grid of 33 phases and 17 thresholds takes about 561 x 2 x (128 + 64 + settling + slew) words, a little over 2 ms at 100 MHz.

The logic bench runs the scan on the model's tables of every corner (RTL in Icarus, `tclsh tb/logic.tcl all`, with 128 held words, 2560 bits a point). The figures below come from its run in the clean-clone CI run of commit 6b2ec95. Its horizontal edges lie within 1 code and its vertical edges within 2.5 trim codes of the model's statistical eye of the same table at the same rate, which is half a scan step plus one code for whole-code interpolator steps and the loop's dither. At ss both vertical edges are reached inside the trim range. Thresholds beyond the signal count at least 40 % errors, the +200 and -200 ppm cases (256 held words) keep the loop's phase within one code of the lock, and the PRBS checker counts zero errors once the lane is back in service.

| Scanned eye, RTL on the model's tables | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c |
|---|---|---|---|
| Left / right edge, scan (codes from the lock) | -14.5 / 15.0 | -14.5 / 13.5 | -15.5 / 15.5 |
| Left / right edge, statistical eye (codes) | -14.06 / 15.06 | -14.06 / 14.06 | -15.05 / 15.06 |
| Bottom / top edge, scan (trim codes) | -25.5 / 25.5 | -37.5 / 37.5 | -19.5 / 16.5 |
| Bottom / top edge, statistical eye (trim codes) | -25.66 / 25.52 | -37.16 / 36.48 | -18.14 / 17.66 |
| Eye height from the measured trim transfer (mV) | 175.6 | 191.8 | 160.3 |
| Phase move within a held interval at +200 / -200 ppm (codes) | 0.33 / 0.19 | 0.15 / 0.27 | 0.47 / 0.53 |
| Loop phase from the mean lock at +200 / -200 ppm, dither included (codes) | 0.62 / 0.37 | 0.28 / 0.44 | 0.86 / 0.82 |
| PRBS errors back in service | 0 | 0 | 0 |

`make eyescan` runs the scan at each corner and draws the margin map, and the white line is the model's contour at one error in the bits of a point. The map below comes from `make eyescan` on commit 6b2ec95 (RTL in Icarus on the model's table).

![Eye-scan margin map at ss](plots/eye_scan_ss_1v14_105c.png)

## Results

The results table below is from the clean-clone CI run of commit 6293105, in which every block bench clocks its block as the product does. The further figures after it are still from the clean-clone CI run of commit 6b2ec95, before that change, in which the sampler's trim step, offsets after trim, aperture and the model's sensitivity were lower (`doc/notes/figures-product-clocks.md`), and the README gives the newer ones. The results table below is generated from `spec/values.csv` of a sign-off run by `model/kudra/datasheet_table.py` (`make datasheet-table RESULTS=<run folder> RUN_NAME=<run>`). It has a column for each corner and a row for each row of `signoff/kudra.toml` and `signoff/sampler_pair.toml`. A row held with mismatch shows the worst of its samples, and a row held at one corner or at a crossed condition shows only there. Rows marked (pending) stand in `signoff/pending`. A stretch row gates nothing, and its figure is marked (missed) where it lies beyond the stretch limit.

The last column says what each figure comes from. "model" is the Python statistical model, built from block simulations of the same run, and "RTL" is the logic in Icarus. The other words are sign-off's own labels. "schematic (drawn cells extracted)" means that the bench holds at least one xschem schematic, with estimated wire loads and the kit's junction areas, and that `sampler_pair` is its extracted layout wherever the bench holds it. "extracted layout" means that every cell of the bench is its extraction, which here is the mismatch bench of `sampler_pair`.

<!-- results table: generated by model/kudra/datasheet_table.py (make datasheet-table), do not edit -->

Rows of `signoff/kudra.toml`, from the clean-clone CI run of commit 6293105:

| Figure | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c | Limit | Unit | Bench | From |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors, transistor lane, typical corner | 0 |  |  | at most 0 | bits | lane | schematic (drawn cells extracted) |
| PRBS7 bit errors, transistor lane with the extracted samplers | 0 | 0 | 0 | at most 0 | bits | lane | schematic (drawn cells extracted) |
| Bits compared in the transistor lane run | 170 | 170 | 170 | at least 127 | bits | lane | schematic (drawn cells extracted) |
| Order of the PRBS sent through the lane | 7 | 7 | 7 | at least 7 |  | lane | schematic (drawn cells extracted) |
| Launch amplitude of the far-end source into a matched 100 ohm load | 200 | 200 | 200 | at most 200 | mVppd | lane | schematic (drawn cells extracted) |
| Differential eye height at the sampler input at the sampling instants |  | 188.7 |  | at least 50 | mV | lane | schematic (drawn cells extracted) |
| Energy of the analog lane with its clock buffers and divider | 4.228 |  |  | at most 14 | pJ/bit | lane | schematic (drawn cells extracted) |
| Noise-free model eye height against the transistor eye of the same run | 1.39 | 1.31 | 1.31 | at most 20 | % | lane | schematic (drawn cells extracted) |
| Noise-free model eye width against the transistor eye of the same run | 0.32 | 0.47 | 0.13 | at most 20 | % | lane | schematic (drawn cells extracted) |
| Sampling phase at lock to the nearer edge of the 1e-12 eye | 0.2892 | 0.2729 | 0.2819 | at least 0.15 | UI | lane | model |
| Deterministic jitter on falling edges assumed by the model | 0.1 | 0.1 | 0.1 | at least 0.1 | UIpp | lane | model |
| Random jitter (rms) assumed by the model | 0.01 | 0.01 | 0.01 | at least 0.01 | UI | lane | model |
| Frequency offset tracked by the CDR in the model | 200 | 200 | 200 | at least 200 | ppm | lane | model |
| Error rate at which the model's eye edges are taken | 1e-12 | 1e-12 | 1e-12 | at most 1e-12 |  | lane | model |
| Channel loss at 1 GHz, pads excluded | 5.052 | 5.052 | 5.052 | at least 5 | dB | lane | model |
| Input-referred offset after trim, worse of the data and edge samplers, worst of 10 samples | 9.275 | 7.104 | 8.95 | at most 12 | mV | sampler | schematic (drawn cells extracted) |
| Input-referred offset after trim (stretch), worst of 10 samples | 9.275 (missed) | 7.104 (missed) | 8.95 (missed) | at most 6 | mV | sampler | schematic (drawn cells extracted) |
| Input-referred trim reach above the untrimmed offset, worst of 10 samples | 200.2 | 225.5 | 190.1 | at least 45 | mV | sampler | schematic (drawn cells extracted) |
| Input-referred trim reach below the untrimmed offset, worst of 10 samples | 197.9 | 214.8 | 189.7 | at least 45 | mV | sampler | schematic (drawn cells extracted) |
| Interpolator codes over one 1 GHz period | 64 | 64 | 64 | exactly 64 |  | pi | schematic (drawn cells extracted) |
| Interpolator integral nonlinearity | 2.274 | 4.9 | 5.264 | at most 18 | deg | pi | schematic (drawn cells extracted) |
| Failed checks of the self-checking logic bench | 0 |  |  | at most 0 |  | logic | RTL |
| Cases run by the logic bench | 79 |  |  | at least 7 |  | logic | RTL |
| The case where calibration can't succeed is flagged | 1 |  |  | at least 1 |  | logic | RTL |
| Outputs unknown after reset | 0 |  |  | at most 0 |  | logic | RTL |
| Period of the 100 MHz core clock as constrained | 10 |  |  | at most 10 | ns | flow | RTL |
| Period of the 200 MHz word clock as constrained | 5 |  |  | at most 5 | ns | flow | RTL |
| On-chip variation derate, early and late | 5 |  |  | at least 5 | % | flow | RTL |
| Setup slack at the slow corner | 0.629 |  |  | at least 0 | ns | flow | RTL |
| Hold slack at the slow corner | 0.323 |  |  | at least 0 | ns | flow | RTL |
| Setup slack at the fast corner | 1.7 |  |  | at least 0 | ns | flow | RTL |
| Hold slack at the fast corner | 0.102 |  |  | at least 0 | ns | flow | RTL |
| Detailed-route violations | 0 |  |  | at most 0 |  | flow | RTL |
| Antenna violations after routing | 0 |  |  | at most 0 |  | flow | RTL |
| Input coupling time constant, which keeps PRBS7 baseline wander near 5 % | 322.5 | 360.6 | 238.2 | at least 100 | ns | rx_term | schematic (drawn cells extracted) |
| Input coupling time constant at the typical corner | 322.5 |  |  | at least 140 | ns | rx_term | schematic (drawn cells extracted) |
| Far-end data rejected at the CTLE input while CAL is asserted | 26.21 | 22.92 | 29.71 | at least 20 | dB | rx_term | schematic (drawn cells extracted) |
| Retimed bits wrong for a 1 mV sampler input and for a large one | 0 | 0 | 0 | at most 0 | bits | retimer | schematic (drawn cells extracted) |
| Shortest high or low pulse on the logic clocks while the codes step through a quadrant crossing | 495.5 | 403.5 | 485.1 | at least 350 | ps | pi | schematic (drawn cells extracted) |
| Shortest low time of DSCK, DSCKB, ESCK and ESCKB at their pins over every code, at least precharge_ps of bench/clock_limits.sp (pending) | 473.7 | 325 | 491.5 | at least 470 | ps | pi | schematic (drawn cells extracted) |
| Longest delay from a DSCK rise to the following DLCK rise over every code, at most lag_ps of bench/clock_limits.sp | 80.3 | 139.9 | 59.49 | at most 160 | ps | pi | schematic (drawn cells extracted) |
| Data-to-edge clock spacing error against a quarter period, after matched loads | -2.14e-6 | -0.03119 | -0.01564 | at most 7.5 | ps | pi | schematic (drawn cells extracted) |
| Skew between the two halves against half a period | 0.2012 | 0.9688 | 0.1005 | at most 7.5 | ps | pi | schematic (drawn cells extracted) |
| Word bits out of the demultiplexers that differ from the bits shifted in | 0 | 0 | 0 | at most 0 | bits | demux | schematic (drawn cells extracted) |
| LOAD is one clock wide in every five | 1 | 1 | 1 | at least 1 |  | demux | schematic (drawn cells extracted) |
| The divider reaches its cycle from every unused power-up state | 1 | 1 | 1 | at least 1 |  | demux | schematic (drawn cells extracted) |
| Earliest change of a DATA or EDGE bit after the rising edge of CLK200 | 2.861 | 2.802 | 2.902 | at least 1.5 | ns | demux | schematic (drawn cells extracted) |
| Latest change of a DATA or EDGE bit after the rising edge of CLK200, so at least 1.5 ns before the next | 2.902 | 2.857 | 2.932 | at most 3.5 | ns | demux | schematic (drawn cells extracted) |
| Earliest change of a sampler output after the capturing edge at the retimer's first flip-flop or latch, less that element's hold need, with each logic clock lag_ps behind its sampler clock | 145.1 | 285.5 | 63.43 | at least 0 | ps | retimer | schematic (drawn cells extracted) |
| Earliest change of a demux5 DIN after the capturing edge at its flip-flops' clock pin, less the flip-flop's hold need | 128.4 | 200.5 | 95.32 | at least 0 | ps | retimer | schematic (drawn cells extracted) |
| Earliest change of a demux5 word flip-flop's D (LOAD from div5, the shift register, DIN) after the capturing edge, less the hold need, with the lane's clock loads | 169.3 | 272.1 | 120 | at least 0 | ps | retimer | schematic (drawn cells extracted) |
| Earliest change of the D of the first four demux5 word flip-flops (LOAD from div5, the shift register) after the capturing edge, less the hold need, in the divider bench | 175.9 | 275.7 | 107 | at least 0 | ps | demux | schematic (drawn cells extracted) |
| Input coupling time constant at ff, 1.14 V and 105 C |  |  | 118 at 105 C, 1.14 V | at least 100 | ns | rx_term | schematic (drawn cells extracted) |
| Shortest high or low pulse on the logic clocks across a quadrant crossing at ss, 1.14 V and -5 C |  | 363.5 at -5 C |  | at least 350 | ps | pi | schematic (drawn cells extracted) |
| Sampling phase at lock to the nearer edge of the 1e-12 eye, model bench |  | 0.2729 |  | at least 0.15 | UI | model | model |
| Transistor edge votes mostly early two codes below the model's lock and mostly late two codes above | 1 | 1 | 1 | at least 1 |  | lane | schematic (drawn cells extracted) |
| Transistor data sampling clock against the model's instant at the lock code, at most half a code | 0.3 | 0.4 | 2 | at most 7.8 | ps | lane | schematic (drawn cells extracted) |

Rows of `signoff/sampler_pair.toml`, from the clean-clone CI run of commit 6293105:

| Figure | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c | Limit | Unit | Bench | From |
|---|---|---|---|---|---|---|---|
| Input-referred offset after trim of the extracted pair without mismatch, worse of the data and edge samplers | 0.7036 | 0.4274 | 8.659 | at most 12 | mV | sampler | extracted layout |

<!-- end of results table -->

### Further figures of the run of commit 6b2ec95

These figures come from the clean-clone CI run of commit 6b2ec95. The `lane`, `model` and `logic` benches print them, but no row holds them.

| Figure | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c | From |
|---|---|---|---|---|
| Eye height at the sampler input, at the sampling instants (mV) | 176.9 | 188.7 | 161.1 | schematic, extracted samplers (`lane`) |
| Energy of the slice, clock buffers and divider included (pJ/bit) | 4.22 | 3.59 | 4.87 | schematic, extracted samplers (`lane`) |
| Data code, edge code found by the logic on the model | 60, 11 | 51, 2 | 6, 21 | RTL on the model (`lane`) |
| Trims found (D0, E0, D1, E1) | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | RTL on the model (`lane`) |
| Edge offset chosen (codes) | 15 | 15 | 15 | model |
| Sensitivity, the lowest launch with 0.15 UI of margin (mVppd) | 23 | 26 | 26 | model |
| Lock shift under the falling-edge jitter, a detector voting on both edges, and its margin (UI) | 0.019, 0.303 | 0.022, 0.283 | 0.016, 0.294 | model |
| Lock code shift under 0.1 UIpp of falling-edge jitter, rising-edge detector / a detector voting on both edges (codes) | 0.000 / 0.439 | | | RTL (`logic`, no corner) |
| Aperture after the data / edge clock, pair at the CTLE's output (ps) | 65.2 / 66.5 | 94.5 / 98.2 | 43.3 / 43.4 | extracted layout (aperture deck of the `model` bench) |
| Mean trim step, data / edge comparator (mV) | 3.86 / 3.91 | 4.00 / 4.06 | 3.80 / 3.81 | extracted layout (`sampler` deck of the `model` bench, no mismatch) |
| Largest trim step within two codes of the chosen code, worst of 10 samples (mV) | 5.77 | 7.11 | 6.29 | extracted layout (`sampler` bench) |
| Drawn pair area | 1412.8 um² | | | extracted layout (`signoff/sampler_pair.toml`) |

The trims are 0 at every corner because the samplers in the lane carry no mismatch and their offsets are below one step. The offset with mismatch is judged by the `sampler` rows and carried through the lane by `make lane-mismatch` (Lane with mismatch, below). In the same run the drawn pair passed DRC with no violation and LVS, and each of the four planted faults failed its check: a small coupling capacitor, a CTLE degeneration capacitor with the wrong multiplier, a phase detector voting on both edges, and a trim gate bar on the wrong bit line of the layout.

### Bits simulated on transistors

At each corner the transistor lane simulates 254 UI from the bench source through the channel and the package, with every block of `kudra_afe` on transistors. The source holds both legs at the common mode through the operating point, sends a 40-bit 1010 preamble and then PRBS7. The lane compares 170 PRBS7 data bits a corner with the bits sent, and checks 90 edge bits that lie between equal data bits. ngspice adds no device noise in a transient, so these 170 bits show that the slice works at each corner and prove no low error rate.

### Lane with mismatch

The lane bench carries no mismatch, so its trims stay at 0. `make lane-mismatch` runs the same transistor lane at tt_1v20_27c with two fixed mismatch samples of the kit (`.option seed=1` and `.option seed=2` on the `_mismatch` model sections), outside CI. The interpolator codes come from the product start-up on the model at tt, as in the lane bench (data code 60, edge code 11 in the run below). In each sample one ngspice run first finds the four trims with `CAL` asserted through its driver and the far end idle. It bisects the codes -63 to 63 in seven short transients of the whole lane and keeps, for each comparator, the lowest code at which most of its decisions read zero. It then releases `CAL` and sends the 40-bit preamble and 170 bits of PRBS7 with those trims. `doc/notes/lane-mismatch.md` describes the search and the one failure met.

| Sample | Trims found (D0, E0, D1, E1) | Errors | Bits compared | Eye height (mV) | Energy (pJ/bit) | Wall time (s) |
|---|---|---|---|---|---|---|
| seed 1 | 0, 2, 1, 2 | 0 | 170 | 176.6 | 4.23 | 586 |
| seed 2 | 3, 0, 2, 2 | 0 | 170 | 173.9 | 4.21 | 594 |

These figures come from `make lane-mismatch` on commit a767b6b, on the schematic netlists with the extracted sampler pair as drawn now, with a kit buffer on each trim magnitude bit inside the pair. Each sample ran with one ngspice thread, the two side by side, and the wall time covers its search and its PRBS run. The block simulations and the start-up on the model before them took 521 s. Six of the eight trims are non-zero, so the trim DAC carried data on transistors in both samples. Before the buffers were added, the same two seeds gave 2, 2, 2, 2 and 3, 1, 3, 1 (commit b8cbbd7), also with 0 errors. In sample 2 the CTLE outputs stand 8.6 mV apart at the operating point with `CAL` released and the trims at 0, about two mean trim steps, so much of what the trims take out is the CTLE's offset, which the four comparators share. The edge votes still turn from early to late across the edge code step in both samples (11/0 and 8/12 with seed 1, 11/0 and 0/20 with seed 2). The data sampling clock lies 13.0 ps (seed 1) and 5.4 ps (seed 2) from the instant of the model without mismatch, which this run does not judge.

### Error rate from the model

The sampling margin is an estimate of the statistical model, at an error rate of 1e-12. In the clean-clone CI run the model assumes:

- jitter on falling edges only, each falling edge late by 0 to 0.1 UI, uniform and never early,
- 0.01 UI rms of Gaussian random jitter on every edge,
- the interpolator delays and INL of both instances measured on transistors at the corner in the same bench (INL 2.2, 4.9 and 5.2 degrees at tt, ss and ff),
- the dither and lag of the product loop tracking +200 and -200 ppm on the model,
- the front end's output noise from a `.noise` run of the schematic front end with the channel and source (0.37, 0.42 and 0.35 mV rms at the sampler input),
- every comparator one mean trim step off zero (3.8 to 4.1 mV), at the worst of the 16 sign combinations, since calibration leaves each comparator within one step of its zero.

It gives a margin of 0.302, 0.287 and 0.295 UI at tt, ss and ff, and keeps 0.15 UI down to a launch of 23, 26 and 26 mVppd. The noise-free model eye agrees with the transistor eye of the same run within 1.43 % in height and 0.36 % in width at every corner.

### Plots

The channel's differential loss comes from the scikit-rf model of the ladder (`python -m kudra.plots channel-loss`).

![Channel loss](plots/channel_loss.png)

The transistor eye at tt (schematic with the extracted pair), and the statistical eye with the range of the data instant in red and the bathtub of the D0 comparator (model), come from the `lane` bench at tt of the clean-clone CI run of commit 6293105. `make lane` writes all three again from a new run at a corner, and `make model` the statistical eye and bathtub at ss_1v14_105c.

![Transistor eye at tt](plots/lane_eye_tt_1v20_27c.png)

![Statistical eye at tt](plots/stat_eye_tt_1v20_27c.png)

![Bathtub at tt](plots/bathtub_tt_1v20_27c.png)

The training trace at tt shows the start-up on the model's table (`make training` on commit 6b2ec95): the comparators' share of ones and their trims during calibration, and both interpolator codes, against time. During CALIBRATE the interpolators turn through every code at each trim, which the trace, taken every fourth core cycle, shows as a solid band.

![Training trace at tt](plots/training_tt_1v20_27c.png)

The plot of the drawn `sampler_pair` comes from the same layout script as the run above (`make layout-plot`).

![Drawn sampler pair](plots/sampler_pair_layout.png)

## What is not met

Every open item stands in `signoff/pending`, and no release is cut while a binding one does.

| Item | Figure | Specification | From |
|---|---|---|---|
| Sampler offset after trim, stretch row (gates nothing) | 9.28, 7.10 and 8.95 mV at tt, ss and ff | at most 6 mV | schematic front end with the extracted pair, clean-clone CI run of commit 6293105 |
| Shortest low time of the sampler clocks over every code, the comparators' precharge | 325.0 ps at ss | at least 470 ps, the stated precharge time | schematic with the extracted pair as the load, clean-clone CI run of commit 6293105 |
| Shortest logic clock pulse at ss with best-case passives | 333.1 ps | at least 350 ps | schematic with the extracted pair, `make crossed` on commit 55e9275 |
| Shortest logic clock pulse at ss, 1.14 V, -5 C, with the code change at the worst of four phases | 349.2 ps | at least 350 ps | schematic with the extracted pair, `doc/notes/pi-bias-drivers.md` |
| Logic size against the Verification budget's aim | 10,511 cells, 1,192 flip-flops | under 6,000 cells aimed at | OpenROAD flow's synthesis, clean-clone CI run of commit 6293105 |
| Loss-of-signal detector, and a loss of lock while the far end sends noise (design review C2) | not built | | |
| Interpolator controls walked home on a reset in service (design review C3) | not built | | |
| Eye scan start held until the loop has settled in service (design review C6) | stated, not enforced | | |
| CI wall time of the clean-clone run | 2199 s, 13,766 CPU s | 30 minutes and about 15,000 CPU s aimed at | clean-clone CI run of commit dce76ea |
| Planted CTLE fault (degeneration capacitor multiplied) caught by the model's margin at ss | not caught: the sampler deck stops under it, so the margin has no value | | clean-clone CI run of commit 6293105, `doc/notes/ctle-fault-sampler-deck.md` |
| Bench run time against the Verification budget | over at the pi sweep (381.7 to 556.8 CPU s, 500.6 at tt, against 400), the lane deck (1.69 to 1.97 CPU s a simulated bit against 1.5), the retimer (296 to 354 CPU s against 150), the logic bench (423 s against 300) and the flow (594 s against 400) | | `doc/notes/bench-time.md`, `doc/notes/sampler-deck-time.md`, `doc/notes/retimer-demux-time.md`, clean-clone CI run of commit dce76ea |

At ss with best-case passives the interpolator's converter leaves a short logic clock pulse once the tail bias comes from the `bias` cell, whose current moves with the passive corner (`doc/notes/crossed-corners.md`). A sampler threshold also depends on the path of its search, through the state that the comparator carries from one decision to the next, by up to about 1 mV near the calibrated code at ss and 1.65 mV at codes 31 and -31 at tt (`doc/notes/sampler-deck-time.md`, runs of commit bd44588). The design-review rows still without a repair or a bench case (T9's cell count, T10, C2, C3 and C6) are listed in `signoff/pending` with their reasons.
