# Kudra design

Kudra receives 2 GBd NRZ from the limiting amplifier of an optical module and delivers a 20-bit word at 100 MHz. The analog part is one slice of transistor-level leaf cells, clocked at half rate by two phase interpolators fed from the bench clocks `CKI`, `CKIB`, `CKQ` and `CKQB`, which are 1 GHz quadrature, rail to rail, `CKQ` a quarter period (250 ps) after `CKI`, `CKIB` and `CKQB` their complements. The logic closes a clock and data recovery loop whose phase detector votes on rising data transitions only. This note describes the slice as it is built today; the parts that are not built yet are listed in `signoff/pending`. Each figure names the bench and run that made it. Block figures come from the schematic netlists with estimated wire loads, except where a table says that the drawn sampler pair was extracted and simulated in its place.

## Signal path

The pads see the channel and the package (200 fF a pin). `rx_term` terminates each pad in 50 ohm (rppd) to a centre tap held by a MIM decap, and couples the pads to the CTLE gates through 1.5 pF MIM capacitors. The gates are biased to `VCM` through 166 kohm rhigh resistors, which gives a coupling time constant of 322 ns at tt and 238 ns at ff (`rx_term` bench). They are that long because at ff, 1.14 V and 105 C the CAL switch leaks and the resistors are at their lowest, which still leaves 118 ns there. Because the source holds both legs at the common mode through the operating point and then sends a balanced 1010 preamble, the coupling capacitors start without a stored offset.

`VCM` sits 80 mV below VDD. At ss_1v14_105c the CTLE tail needs about 0.40 V of drain voltage to stay saturated, and a mid-rail input common mode left it in its knee. Taking `VCM` from VDD keeps the pair's drain-source voltage nearly independent of the supply. The price is that only a PMOS can tie the gates to `VCM`, so `CAL` is one 250 um PMOS across INP and INN plus two small ties to `VCM`. It rejects the far end's data by 23 dB at ss and costs about 1.5 dB of in-band signal (`rx_term` bench).

`ctle` is one NMOS pair (80u x 0.15u, about 1.1 mV offset sigma) with 280 ohm rppd loads and an RS-CS degeneration of 260 ohm and 1.73 pF between split tails. It draws 2.5 mA, has about 1 dB of gain at low frequency and 5.6 dB of boost at 1 GHz, and its output common mode is 0.76 to 0.93 V over the corners (`ctle` bench). It drives four sampler inputs and about 20 fF of wire a side.

## Samplers

`sampler_pair` holds the data and the edge StrongARM of one half, each followed by a NAND set-reset latch. Half 0 samples on the true interpolator clocks, half 1 on their complements. Both comparators of a pair hang on the same CTLE outputs, which have about 400 ohm of source resistance, so each carries two small NMOS across its input pair (gate on one input, drain and source on the opposite integrating node). They cancel most of the charge that the input pair's gate-drain capacitance throws back onto the inputs when the comparator resolves, which the other comparator would otherwise see during its own sampling instant.

Each comparator has a 7-bit sign-magnitude trim. Bit 6 is the sign (1 lowers the threshold) and bits 5 to 0 are the magnitude. Every magnitude weight is a stack of a bit device and a side-select device with the same multiplier (1 to 32 units of 0.15u x 0.4u), so a positive code adds discharge current on the INN side and raises the input-referred threshold. Both select lines come from equal inverters inside the cell, sized for the 63 select gates of a line, because the tail kicks the selected line at every evaluation and the trim strength depends on how fast the line recovers.

| Port | Bits | Meaning |
|---|---|---|
| `TD[6:0]` | 7 | data comparator trim, bit 6 the sign |
| `TE[6:0]` | 7 | edge comparator trim, bit 6 the sign |

At the slice level these are `TRIM_D0[6:0]`, `TRIM_E0[6:0]`, `TRIM_D1[6:0]` and `TRIM_E1[6:0]`.

The transfer is monotonic but not straight. The step is smallest near code 0 and grows towards the ends, because the input pair needs a larger differential input per unit of trim current as it leaves its linear range. A hand sweep of the data comparator on the schematic without mismatch (the `bench/sampler.sp` circuit with a bisection at fixed codes) gave these figures, thresholds in mV and steps in mV a code:

| Corner | Code -63 | Code 0 | Code +63 | Step over codes 0 to 8 | Step over codes 48 to 63 |
|---|---|---|---|---|---|
| tt_1v20_27c | -248.3 | -0.5 | +246.3 | 3.20 | 4.47 |
| ss_1v14_105c | -177.6 | +0.2 | +175.5 | 2.26 | 3.19 |
| ff_1v26_m5c | -339.2 | +0.2 | +336.5 | 4.27 | 6.18 |

Against a straight line through the ends, the threshold at code 31 lies 9.6 mV (3.4 mean steps) low at ss. The loop table's single `lsb_mv` per sampler is the mean step over the whole range, so a threshold taken from it is that far off in mid-range. Calibration does not care, because it only looks for the crossing near zero, but the eye scan does.

The aperture, measured by sliding a step across the input against the real clock, is 43 ps after the clock's mid-rail crossing at tt, 53 ps at ss and 37 ps at ff. A 1 mV input reaches the latch output 329, 408 and 238 ps after the clock. These come from `bench/sampler_aperture.sp` run on its own on the schematic with nominal models, the way the lane bench runs it. The aperture is 8 to 10 ps later than with the 6-bit trim. The 32-unit weights account for up to 4 ps of it, and the neutralization devices with the larger load of the second pair for the rest.

### Offset and trim range with mismatch

The `sampler` bench (`bench/sampler.sp`) runs one mismatch sample a run. It feeds one `sampler_pair` from `rx_term` and `ctle` on `bias`, with `CAL` asserted as during calibration, so the pair sits at the CTLE's own output level and source impedance at the corner. The other pair's input capacitance and the retimer inputs are its loads, every trim bit comes through a kit buffer and its route, and the pair is clocked from CMOS drivers a quarter period apart, as in the lane. It first calibrates as the logic does: with zero differential input it halves the codes from -64 to 64 for both comparators at once and keeps the lowest code that reads 0. A comparator that still reads 1 at code 63, or reads 0 already at code -63, fails the run with a message. It then finds each comparator's threshold by bisection at codes +63 and -63, at the chosen code and two codes either side of it, and at code 0, while the other comparator holds its chosen code. Each decision is one transient from the operating point, read from the latches 0.85 ns after the edge clock.

| Figure | Meaning |
|---|---|
| `offset_mv` | residual threshold at the chosen codes, the worse of data and edge, absolute |
| `trim_up_mv`, `trim_down_mv` | threshold at +63 above, and at -63 below, the untrimmed threshold, the smaller of the two comparators |
| `trim_step_max_mv` | largest single-code step within two codes of the chosen code, both comparators |
| `offset_data_mv`, `offset_edge_mv` | untrimmed threshold, signed |
| `lsb_data_mv`, `lsb_edge_mv` | mean step from -63 to +63 |
| `trim_data_code`, `trim_edge_code` | chosen codes |
| `residual_data_mv`, `residual_edge_mv` | threshold at the chosen code, signed |

The search keeps the first code whose threshold is above zero, so the residual can reach a whole step, not half of one.

Results of `signoff sim signoff/kudra.toml sampler -j 3` on the schematic, 10 samples at each corner (run started Sun Dec 20 05:03:21 UTC 2026), before the deck was fed from the front end and before the pair was drawn. The datasheet gives the figures of the drawn pair at its operating point from the last clean-clone CI run, and `doc/notes/sampler-deck-time.md` the time a sample takes now and how far a threshold depends on the path of its search:

| Corner | `offset_mv` worst | `trim_up_mv` least | `trim_down_mv` least | `trim_step_max_mv` worst | `lsb_data_mv`, `lsb_edge_mv` | Untrimmed offsets | Time a sample |
|---|---|---|---|---|---|---|---|
| tt_1v20_27c | 3.68 (sample 7) | 239.7 | 232.4 | 4.49 | 3.87 to 4.04 | -12.9 to 11.7 | 45 s (51 s at most) |
| ss_1v14_105c | 2.19 (sample 6) | 169.5 | 166.0 | 3.42 | 2.75 to 2.91 | -13.5 to 12.3 | 42 s (45 s at most) |
| ff_1v26_m5c | 4.65 (sample 8) | 325.9 | 301.4 | 10.54 | 5.24 to 5.47 | -12.6 to 11.6 | 46 s (54 s at most) |

Every row holds at every corner: `sampler_offset` and its stretch row with 4.65 mV at worst (ff sample 8, the edge comparator), against 12 and 6 mV, and `trim_range_up` and `trim_range_down` with 169.5 and 166.0 mV at ss, against 45 mV. The times are wall-clock seconds with three samples running at once on one thread each. The 10.5 mV step at ff is one edge comparator (sample 1) whose threshold at code 2 moves by 6 mV when the data comparator is clocked, one code away from its chosen code. Its residual is 0.88 mV. The rest of the steps are 2.6 to 5.8 mV.

The per-sample untrimmed offsets and mean steps of that run are in `tests/cases/sampler/mismatch_<corner>.txt`, for the logic bench.

### Drawn pair

The pair is the one drawn block. `layout/sampler_pair.tcl` places every device through Magic's SG13G2 generators and wires it with explicit paint, and `make layout` writes `build/layout/sampler_pair.gds`. The cell `strongarm` is drawn once and placed twice, the edge comparator mirrored about the centre line, where INP and INN come in, so DCK and ECK and both inputs see the same wiring. Each comparator has three device rows above its trim arrays:

- the input row, dummy A KA A B KB B B KB B A KA A dummy in 1.5 um fingers, so the input pair and the neutralization pair each share one centroid and xa and xb get four equal drain diffusions,
- the NMOS row with the tail, the cross pair and the latch pull-downs,
- the PMOS row, each device above the NMOS that shares its gate, mirrored about the comparator's axis.

Each side's trim DAC is one array of 8 row pairs of 8 columns, a row of bit devices facing a row of select devices, with the sign-select inverters at the outer ends. The selected side's middle nodes fall with the tail when the comparator fires, so any wire that couples them into xa or xb moves the threshold with the sign bit. The first extraction had 2.8 fF from xa to the weight-32 node and stepped the threshold by 32 mV across code 0. The xa and xb buses now run between facing bit rows, the trunks up a column that no middle-node comb reaches, and the tail and ground shields lie between them. Supply straps are sized for both comparators firing together (4.7 mA peak into VSS at ff, 2.2 mA from VDD) at 2 mA per um. A substrate tap ring surrounds each comparator. Every port is labelled on metal in the top cell, in the schematic's order, and the script stops before writing the GDS if one is missing.

Magic writes every finger as a device, nearly 600 in the pair, and ngspice then ran four to six times longer than on the schematic. `make extract` takes sign-off's own extraction and merges parallel fingers into one device with `m` (`layout/merge_parallel.tcl`). The junction areas and perimeters are averaged, so their sums stay the same, and every capacitor is kept. Both configurations simulate that netlist, and sign-off's LVS and capacitance checks hold it to the schematic and to Magic's own extraction.

Drawing showed that the integrating-node precharge of 0.8 um was too weak for the real tail and trim-array capacitance (about 100 fF), which the schematic's 2 fF wire estimates had hidden. At ss the nodes were 0.5 V short at the next clock edge, and each decision started from the last one's state. MPRA and MPRB are now 2.4 um (`doc/notes/sampler-precharge.md`). The mismatch bench did not see it, because each of its decisions starts from the operating point. The aperture deck reads later decisions and now finds each comparator's own threshold first, then steps the 1 mV clock-to-output case from a firm decision of the other sign.

The extracted pair against its schematic, from the same runs as the README's table:

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| Aperture after the data / edge clock (ps) | 51.7 / 50.5 | **67.1 / 71.1** | 61.0 / 59.4 | **87.8 / 89.7** | 41.6 / 40.5 | **55.6 / 55.9** |
| Clock to output at 1 mV beyond the threshold (ps) | 328 | **393** | 433 | **585** | 236 | **295** |
| Offset after trim, worst of 10 samples (mV) | 2.84 | **5.35** | 2.39 | **3.36** | 3.81 | **6.28** |
| Trim reach above / below, least of 10 samples (mV) | 241 / 233 | 261 / **268** | 171 / 167 | 186 / **190** | 326 / 302 | 350 / **359** |
| Wiring capacitance (fF) | none | 359 | | | | |
| Area (um²) | | 1120 | | | | |

Figures in bold moved by more than 10 % against the schematic. The extracted figures come from the clean-clone CI run of this tree (the aperture deck inside its lane bench, and the mismatch bench of `signoff/sampler_pair.toml`). The schematic figures come from `signoff sim signoff/sampler_pair.toml sampler|aperture --schematic` on the same tree (`make pair-compare VIEW=schematic` runs the same).

## Clocks

`clk_receiver` buffers the four bench clocks with deliberately slow second stages, so that the I and Q tail currents in the interpolators overlap. Each `pi` steers 16 unit tails of 50 uA between an I pair and a Q pair, with a polarity select on each branch, into CML loads with a filter capacitor, and then through a symmetric converter to CMOS. Two buffer chains follow: the sampler branch drives only the two samplers of its phase, and the logic branch drives the retimer, the four `demux5` and `div5` (data instance) or the retimer and a dummy of five inverter gates (edge instance). Every logic clock pin in those cells is a single local inverter, so the dummy is about 11 fF, not the 260 fF a flop count would suggest.

A code c from 0 to 63 is one step of 5.625 degrees (15.6 ps). The logic decodes it into the two polarity bits and a 16-bit thermometer weight of the Q branch. The edge code is the data code plus the edge-offset register, 16 after reset. Start-up loads the value that the model chooses, which is 14 at tt and 15 at ss and ff in the clean-clone CI run of the drawn pair (`model` bench, extracted samplers).

## Retiming and words

The retimer captures D0 and E0 on the next rising edge of their own clocks, and D1 and E1 in latches that close on the rising edge of their own complement clocks, so the half-1 samples reach the common `DLCK` launch half a cycle earlier than a flip-flop would let them. All four samples of one 1 GHz cycle leave on the same `DLCK` edge, two cycles after D0 was taken. The tightest setup into that edge is 485 ps at ss (`retimer` bench).

Each `demux5` shifts one stream on `DLCK` and captures five bits on the edge where `LOAD` is high. `div5` is a three-flop shift counter whose unused states reach the cycle within two clocks. `LOAD` comes straight from a register, and `CLK200` rises three `DLCK` cycles before the load edge, so the words change 2.8 to 2.9 ns after `CLK200` rises, just before its falling edge (`demux` bench, every corner). The logic therefore captures them on the rising edge with about 2 ns of setup and 2.8 ns of hold.

The retimer outputs and `LOAD` are launched on the same `DLCK` edge that `demux5` captures on, so these transfers need hold margin rather than setup. The `demux5` flip-flop's master closes with the inverted clock, one inverter ahead of the clock pin's mid-rail crossing, so its hold need against that crossing is negative: about -95 ps at tt, -150 ps at ss and -55 to -71 ps at ff, measured in each run on a spare `demux5` whose data edge sweeps through the capture in 10 ps steps. The earliest change of a `demux5` D after the capturing edge, less that need, is the hold margin:

| Transfer | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c | Bench |
|---|---|---|---|---|
| retimer to `demux5` DIN | 128 ps | 201 ps | 75 ps | `retimer` |
| `LOAD` and the shift register to the word flip-flops | 170 ps | 273 ps | 101 ps | `retimer` |
| the same, divider bench | 179 ps | 275 ps | 110 ps | `demux` |

These come from the clean-clone CI run of the drawn pair, on the schematic with the extracted samplers where a bench holds them. The ff margin is the smallest, as expected for a hold path. The retimer's ff margin was 93 ps with schematic samplers and is 75 ps with the extracted ones.

| Word bit | Source |
|---|---|
| `DATA[2i]` | half-0 data sampler, bit i of its `demux5` |
| `DATA[2i+1]` | half-1 data sampler |
| `EDGE[2i]` | half-0 edge sampler, between `DATA[2i]` and `DATA[2i+1]` |
| `EDGE[2i+1]` | half-1 edge sampler, between `DATA[2i+1]` and the next bit |

## Logic

`kudra_logic` is the one top of the logic. It drives every control input of `kudra_afe` (`CAL`, `PID_POL`, `PID_WT`, `PIE_POL`, `PIE_WT` and the four `TRIM` words) and takes `DATA`, `EDGE` and `CLK200` from it. The gearbox takes the 10-bit words on `CLK200` and forms 20-bit words on the core clock, which is `CLK200` divided by two. Everything else runs on the core clock, and so does the register bus, so the top gives the core clock out as `clk_core`. The gearbox loads its 20-bit words on the `CLK200` edge where the core clock falls, and a core-clock register takes them from there, so the detector, the calibration counters and the PRBS checker behind it have a whole core period. The first OpenROAD runs showed why: with the words read straight from the gearbox, the checker's count of wrong bits and its saturating counter had only half a core period, and once the eye scan was added the flow's timing repair saw them miss setup by up to 2.7 ns. Reset (`rst_n`) is active low. It is asserted at once and released on a `CLK200` edge through two synchroniser registers, so it may be released at any time, and `clk_core` runs only after the release.

Every control of the AFE leaves the logic from a core-clock register, so no adder or multiplexer drives an analog pin and no pin glitches while its inputs settle. For `CAL` and the trims this adds one cycle of latency: `CAL` follows the sequencer's state one cycle late, and the eye scan's threshold offset reaches the D0 and D1 trims one cycle after it moves, which the scan's settling words cover.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `clk200`, `rst_n` | in | 1 | `CLK200` from the AFE, reset |
| `data_in`, `edge_in` | in | 10 | `DATA` and `EDGE` |
| `cal` | out | 1 | `CAL` |
| `pid_pol`, `pid_wt`, `pie_pol`, `pie_wt` | out | 2, 16 | interpolator controls |
| `trim_d0`, `trim_e0`, `trim_d1`, `trim_e1` | out | 7 | sign-magnitude trims, bit 6 set for negative |
| `clk_core` | out | 1 | core and register bus clock |
| `reg_address`, `reg_write_data`, `reg_write`, `reg_read` | in | 8, 32, 1, 1 | register bus |
| `reg_read_data`, `reg_error` | out | 32, 1 | read data and error, two cycles after the strobe (the bus is registered before the decode) |

### Loop

The phase detector looks at every pair of data bits that goes from 0 to 1, including the pair across the word boundary, and reads the edge sample between them: 0 means the clock is early, 1 that it is late. Falling transitions never vote. The loop adds the votes of each word into a phase accumulator with 16 fraction bits (proportional gain 2^-5 code a vote by default) and into a frequency register (integral gain 2^-13 code a word a vote), and the integer part of the accumulator is the data code. The edge code is the data code plus the edge-offset register, whose value the model chooses for the corner. Both interpolator codes always pass through slew limiters that move one code a core cycle, the shorter way round, and flip a polarity only in a cycle of its own while that branch's weight is zero. The frequency register saturates at half a code a word (about 780 ppm), so that the limiter, which crosses a quadrant in 17 words for 16 codes, can always follow the frequency and the proportional steps together. A loop wound up beyond that would run ahead of its interpolator, and its votes would no longer describe the code it holds.

Forced codes are applied ahead of the limiters, so they obey the same rules. While `force_codes` is set the phase accumulator sits on the forced data code, at mid-code, and the frequency register keeps its value, so the loop does not wind up against a phase it does not control. When `force_codes` is cleared the loop starts from the code the interpolator already holds, with its old frequency, and the votes bring it back to the lock at most one code a word. In the logic bench, forced 4 codes above the lock for 1000 words and released, the loop came back to within 0.3 code of the lock on average (note "Forced codes and the loop").

A far end off frequency keeps moving while the codes are forced, by 0.128 code a word at 200 ppm, so a hold of 1000 words lets it slip 4 UI. The loop then comes back to a lock point whole bits away from where the checker was seeded, and its windows stay balanced, so the lock detector has nothing to report. The release of `force_codes` in SERVICE is therefore taken as a loss of lock. The sequencer returns to ACQUIRE with a fresh lock detector, LOCK reseeds the checker, and the loss is counted in STATUS. No PRBS word is counted while the codes are forced (note "Releasing forced codes in service").

The lock detector counts votes over windows of 256 words by default (2^0 to 2^9 words through LOCK_CONFIG). A window is balanced when it holds at least one vote for every four words and early and late votes differ by at most a quarter of their sum. Two balanced windows in a row mean lock. A loop still slewing towards its phase votes one way, while a loop that tracks, at 0 or 200 ppm, dithers with balanced votes. The detector is frozen while the eye scan holds the votes and while codes are forced.

The window is limited to 2^9 words for two reasons. ACQUIRE needs two windows, and two windows of 2^15 words (65536) would outlast the largest time-out of ACQUIRE (65535). A slip of one UI through the proportional path also takes about 1024 net votes, which is 0.40 of the votes in a window of 512 words but only 0.20 in one of 1024 words, below the quarter that marks a window as unbalanced. A write of a larger window to LOCK_CONFIG is refused with `reg_error`.

### Start-up

After reset the sequencer starts by itself (`enable` resets to 1), and a write of `restart` starts it again from any state. Each state below waits for its condition and moves on. If the state's time-out count runs out first, the sequencer stops in FAULT and the state's code stays in `STATUS.timeout` until the next restart. The counts are core cycles (10 ns). Until ACQUIRE the loop is held at the start code with its frequency cleared.

| Code | State | Waits for | Settle | Time-out |
|---|---|---|---|---|
| 0 | IDLE | `enable` | | |
| 1 | RESET | both interpolators on the control words of the start code and of start code plus edge offset | | 1000 |
| 2 | BIAS | `BIAS_SETTLE` cycles, then a 0 and a 1 anywhere in the data words | 1000 (10 us) | 5000 |
| 3 | CAL_SETTLE | `CAL` asserted for `CAL_SETTLE` cycles | 100 (1 us) | 1000 |
| 4 | CALIBRATE | the calibration sweep | | 20000 |
| 5 | COUPLING | `CAL` released for `COUPLING_SETTLE` cycles, so the coupling capacitors settle | 100 (1 us) | 1000 |
| 6 | ACQUIRE | lock | | 50000 |
| 7 | LOCK | the PRBS checker seeded from the data and then error-free for 16 words | | 5000 |
| 8 | SERVICE | a loss of lock or the release of `force_codes`, either of which sends it back to ACQUIRE, counting PRBS bits and errors meanwhile | | |
| 15 | FAULT | a restart | | |

Forced codes that hold the interpolators away from the loop's codes keep RESET and CALIBRATE from finishing, and since they freeze the lock detector, ACQUIRE can't finish while they are set either. The BIAS check accepts any data bit on purpose: a single sampler whose offset is beyond the trim's reach must reach calibration and be flagged there, not stop the sequence. The three settling states can only time out if their limit is set below their settle count. On the typical corner's table the whole start-up, calibration included, takes 11169 core cycles (112 us) in the logic bench's `startup` mode at edge offset 16, 9432 of them in CALIBRATE, and released at eight offsets across a `CLK200` period (on and next to both edges) it gives the same start-up cycle for cycle, with no output unknown at any `CLK200` edge (case `reset_offsets`).

A loss of lock in SERVICE, which the lock detector reports within two windows, sends the sequencer back to ACQUIRE. The lane then acquires as at start-up under the time-outs of ACQUIRE and LOCK, the checker is reseeded in LOCK, and the PRBS counts start from zero when SERVICE is entered again. The release of `force_codes` in SERVICE takes the same way.

The PRBS step of LOCK assumes the far end sends PRBS7. Other traffic, for example PRBS15, matches the seeded reference on only about half its bits, so LOCK times out into FAULT with code 7. Setting LOCK_CONFIG bit 16 lets LOCK pass on lock alone (case `lock_without_prbs`), and the PRBS counts in SERVICE then mean nothing. The bit resets to 0. STATUS bits 23:20 count these losses, saturating at 15, and a `restart` or a `prbs_clear` clears them. With the far end removed for 1000 words on the typical table, ACQUIRE was entered 249 words after the removal and SERVICE 297 words after the data came back (note "Loss of lock in service").

### Offset calibration

Calibration runs through the whole path while `CAL` ties the CTLE gates together, so the trim cancels the CTLE's offset along with the sampler's. All four trims sweep together from -63 to +63, once. While the sweep runs, the loop's code is held four codes ahead of the data interpolator, so both interpolators turn one code a cycle through the slew limiters. A turn takes 68 cycles (64 codes and a cycle of its own for each of the four polarity flips), and the direction of the turn changes at every trim. At each trim the logic waits 4 words for the trim to reach the words, then counts the ones of each sampler over exactly one turn (68 words, 680 decisions).

The turning is there for the far end, which keeps sending while `CAL` is asserted and leaks through it. At a half-rate sampler a 1010 pattern adds a threshold shift whose sign depends on the sampling phase, and one UI (32 codes) later the shift has the other sign. Within one turn every phase is counted as often as the phase one UI later, so the leak widens the count curve but leaves its middle where it was, whatever the far end sends. A frequency offset adds or takes a little of the far end's period: at 200 ppm the far end drifts by 0.128 code a cycle, so a turn covers about 8.7 codes more or less than a whole period of the far end's phase. Because the next trim turns the other way, it covers about as much less or more, and the two errors largely cancel in the area below. Earlier the logic counted 8 words at a fixed phase and ran the sweep twice, at the start code and 32 codes later. Those sweeps were 18 us apart, so a 1010 far end at 200 ppm turned by about 230 degrees between them and left up to three trim steps of error at ss (`doc/notes/calibration-leak-ppm.md`).

The half-way code is taken from the area under the count curve. For a count that falls from all ones to all zeros at trim x, the sum of the fractions of ones over the 127 codes is x + 63.5, and noise or leak that is symmetric about the threshold leaves that sum unchanged. The trim is floor(A) - 63 with A that sum, which rounds x to the nearest code. Against 1010 the count curve sits near one half over the whole stretch between the two levels of the leak, so its crossing of one half is poorly defined there, while the area puts the trim in the middle of the stretch. At the end of the sweep one divider, shared by the four samplers, divides their areas by 680 in turn, one quotient bit a cycle (28 cycles in all).

A sampler is accepted only when its count falls from over 90 % to under 10 % within the calibration window (12 codes by default), and neither point is at an end of the range. The window is set by the largest leak through `CAL` plus noise at any corner. At ss the model's table gives a leak of 0.071 (23 dB) and PRBS7 of up to 138 mV at the samplers, so the leak stays within 10 mV either way and spreads the count over about 5 to 7 codes of 2.7 mV, with 0.5 mV rms of noise adding less than a code. A turning 1010 pattern spreads it over the same stretch, since it reaches the same levels. Full-swing data from a `CAL` stuck low spreads it over 30 codes or more (inner levels near 76 mV against 5.2 mV steps at ff), and an offset beyond the trim's reach never crosses half. A sampler that fails is flagged in `STATUS`, keeps a zero trim, and the others still calibrate. The sequence then goes on, since a flagged sampler is a fault to report and not a reason to hang.

Note that `CLK200` comes from the data interpolator through `div5`, so each code step moves its edges by 1/64 of the 1 GHz period (15.6 ps). While the interpolators turn down, one `CLK200` period in every two is that much shorter, as it already was for a single step of the loop or of the eye scan, only now for 68 cycles at a time. Forced codes stop the interpolators from turning, and forced trims replace the swept ones, so while `force_codes` or `force_trims` is set the sweep starts again from its first trim and cannot finish, and no trim is taken from forced thresholds. With the default 4 settling words CALIBRATE lasts 9432 core cycles (94 us), and each further settling word adds 128 cycles.

### PRBS7

The checker compares the data words with a PRBS7 (x^7 + x^6 + 1) reference. In LOCK it is seeded with the last seven bits of a received word at the locked centre, and from then on its reference runs freely, so a stuck data stream counts as errors (about half the bits) instead of resynchronising. An all-zero seed is refused and `STATUS.seed_refused` is set until a non-zero seed is taken. The checker counts checked words (44 bits, 20 bits a word) and wrong bits (32 bits), and both counts saturate. The word count lasts about 49 hours at 100 MHz, so software multiplies it by 20 to get the bit count. Setting `prbs_loopback` feeds the checker from an internal PRBS7 generator instead of the data, and `inject_error` flips one bit of the generator's next word, so the checker can be checked in place. `prbs_clear` clears both counts and reseeds the checker from its input.

### Eye scan

The eye scan runs out of service on a locked lane and is started through `SCAN_CONTROL`. It needs a locked lane in SERVICE. It reseeds the PRBS checker at the locked centre, and then for each point of a grid of phase offsets and threshold offsets it holds the detector's votes, moves the data interpolator and the D0 and D1 trims by the point's offsets through the slew limiters, waits until both have arrived, counts errors over the held words, returns both offsets to zero and waits for them again, and lets the loop vote for the relock words. Leaving SERVICE, a loss of lock, or a write of the loopback, a PRBS clear or forced codes or trims ends the scan. A `stop` at any cycle of a point, or one of these aborts, brings both offsets home through the slew limiters with the votes held before the scan reads idle, so in-service PRBS counting never takes a word sampled at an offset (note "Eye scan: stops and aborts in the middle of a point"). The frequency register keeps integrating throughout, so the lane keeps tracking. A point whose trim would pass plus or minus 63 codes is reported unreached and is never counted. After each point the scan waits in service for `next`, so the count can be read. The datasheet gives its registers (0x40 to 0x4b) and its figures on the model's tables.

We bound a held interval by the worst error of the frequency register. At 200 ppm the logic bench saw it within 181 units of the true offset (2^-16 code a word, at ff), so the default interval of 128 words moves the phase by at most 0.35 code, and a point takes two intervals. The bench's own cases at +200 and -200 ppm hold 256 words and saw the phase move by at most 0.53 code (at ff and -200 ppm).

That bound holds only once the frequency register has settled. The loop's time constant is 256 words, and the lock test passes while the register can still be about 520 units from the offset at 200 ppm, which moves the phase by about 1.0 code in a held interval of 128 words (design review, row C6). The logic does not delay or refuse a scan on this account, so software must wait at least 1024 words (10 us, four time constants) after SERVICE is entered before it starts a scan. The scan compares its count with the model's statistical eye of the same loop table. That eye is built from the table's own pulse, with the far coupling tail taken as a threshold shift because the table repeats PRBS7 (`doc/notes/eyescan-periodic-pulse.md`).

### Registers

Addresses are word addresses. A read or write outside the map, a write to a read-only register, and a write of a lock window above 9 to LOCK_CONFIG assert `reg_error` for one cycle and change nothing. A read outside the map returns zero. Pulse bits read back as zero. Each field holds only the bits listed, and every other bit of a word reads as zero.

| Address | Name | Fields | Reset | Access |
|---|---|---|---|---|
| 0x00 | CONTROL | 0 `enable`, 1 `restart` (pulse), 2 `force_codes`, 3 `force_trims`, 4 `prbs_loopback`, 5 `inject_error` (pulse), 6 `prbs_clear` (pulse) | 0x00000001 | rw |
| 0x01 | STATUS | 3:0 state, 7:4 time-out code (0 for none), 8 fault, 9 locked, 10 calibrated, 11 PRBS seeded, 12 seed refused, 19:16 calibration flags (D0, E0, D1, E1 from bit 16), 23:20 losses of lock in SERVICE | 0x00000000 | ro |
| 0x02 | LOOP | 3:0 proportional shift, 7:4 integral shift, 13:8 edge offset, 21:16 start code | 0x000010d5 | rw |
| 0x03 | FORCED_CODES | 5:0 data code, 13:8 edge code | 0x00001000 | rw |
| 0x04 | FORCED_TRIMS | 6:0 D0, 14:8 E0, 22:16 D1, 30:24 E1 | 0x00000000 | rw |
| 0x05 | CAL_CONFIG | 6:0 window in codes, 15:12 settling words after each change | 0x0000400c | rw |
| 0x06 | LOCK_CONFIG | 3:0 log2 of the lock window in words (0 to 9), 15:8 error-free words before service, 16 pass LOCK on lock alone | 0x00001008 | rw |
| 0x08 | BIAS_SETTLE | 11:0 core cycles | 1000 | rw |
| 0x09 | CAL_SETTLE | 11:0 core cycles | 100 | rw |
| 0x0a | COUPLING_SETTLE | 11:0 core cycles | 100 | rw |
| 0x11 to 0x17 | LIMIT_RESET, LIMIT_BIAS, LIMIT_CAL_SETTLE, LIMIT_CALIBRATE, LIMIT_COUPLING, LIMIT_ACQUIRE, LIMIT_LOCK | 15:0 time-out of state 1 to 7 in core cycles | 1000, 5000, 1000, 20000, 1000, 50000, 5000 | rw |
| 0x20 | CODES | 5:0 loop data code, 13:8 loop edge code, 21:16 data interpolator code, 29:24 edge interpolator code | 0x10001000 | ro |
| 0x21 | TRIMS | trims in use, laid out as FORCED_TRIMS | 0x00000000 | ro |
| 0x22 | FREQUENCY | 31:0 frequency register in 2^-16 code a word, two's complement, sign-extended from the register's 19 bits | 0x00000000 | ro |
| 0x23 | PRBS_ERRORS | 31:0 wrong bits, as copied at the last read of PRBS_WORDS_LOW | 0x00000000 | ro |
| 0x24 | PRBS_WORDS_LOW | 31:0 of the word count. A read copies bits 43:32 and PRBS_ERRORS for the reads that follow | 0x00000000 | ro |
| 0x25 | PRBS_WORDS_HIGH | 11:0 bits 43:32 of the word count, as copied at the last read of PRBS_WORDS_LOW | 0x00000000 | ro |
| 0x40 to 0x4b | SCAN_* | eye scan, listed in the datasheet | | |

The PRBS counts are read in the order PRBS_WORDS_LOW, PRBS_WORDS_HIGH, PRBS_ERRORS. The low word carries into the high word every 43 s while the count runs, and the copy keeps a pair read across the carry from being off by 2^32 words. As an example, FREQUENCY at -200 ppm reads close to 0xFFFFDF3B (-8389).

The CALIBRATE time-out covers the sweep at every setting of `CAL_CONFIG`, since even 15 settling words make it 9432 + 11 x 128 = 10840 cycles. The 16-bit limit reaches 65535 cycles (655 us), and a settle count reaches 4095 cycles (41 us).

### Logic bench

`tclsh tb/logic.tcl all` runs every case in Icarus and `tclsh tb/logic.tcl figures` prints the figures for sign-off. The cases run side by side, each in its own child process and folder under `build/work/logic/cases`, at most `KUDRA_LOGIC_JOBS` at a time (4 unless set). One child always runs, and more start only while the machine has spare cores (`doc/notes/spare-cores.md`). The three eye-scan cases of a corner that read one scan run share a child. The parent prints every case's output and verdict in the fixed order of the list, and a child that crashes or gives no verdict fails its cases. The bench closes the loop around the model's version-2 loop table of each corner. It applies the table's offsets, the trims, the CAL leak and seeded Gaussian noise itself, and for a frequency offset it moves the data phase against the clocks by interpolating between codes, wrapping into the next or previous cycle past code 63 or 0. Every run of `tb/tb_logic.sv` also counts unknown outputs of `kudra_logic` after reset. The falling-edge case (`tb/tb_jitter.sv`) delays every falling edge by 0 to 0.1 UI, uniform and never early, with 0.01 UI rms on every edge, and checks that the lock code stays put while a detector voting on both edges, built in the testbench only, is pulled by the expected amount. The `startup` and `track` modes run the same bench on a table for the lane and the model.

### Implementation through the OpenROAD flow

`flow/run.tcl` takes every file in `rtl/` through the kit's stock OpenROAD flow for `ihp-sg13g2` (`flow/config.mk`), from Yosys with the slang front end to a routed and filled design in `build/flow`, and then times the routed design at the kit's slow and fast Liberty corners, one corner to an OpenROAD session, with the parasitics extracted by the flow's rules and scaled by 11 % for the corner. The flow itself times both corners in one session, which judges a divided clock's latency at a mix of the two, so its setup repair aims 0.1 ns past zero and our own timing decides. Besides the timing figures, the bench prints the cell and flip-flop counts of the synthesised netlist (`synth_cells`, `synth_flip_flops`) from Yosys's statistics.

The whole run must finish in 400 s on three threads, and the detailed router takes more than half of that. ABC maps with its area script at the core period (10 ns), since only the gearbox runs on `CLK200`. The core is 35 % full, every cell is placed with one site free on either side, the core margin is 25 um, and the global router's Metal2 capacity is cut by 85 % (30 % on the other layers) to leave Metal2 for the pin vias. Diodes go in after global routing for every net within 20 % of its antenna ratio. With these the router converges in four passes (the note on flow run time gives each change with its run).

The SDC (`flow/constraint.sdc`) defines `CLK200` at 5 ns on `clk200` and the core clock as a clock generated from it by two on a delay cell after the divider register, because the tree builder fails on a generated clock at the register's own output. The words change 2.80 to 2.94 ns after `CLK200` rises (the `demux` bench at ss and ff) and are captured on the next rising edge. The gearbox changes its 20-bit words only on the `CLK200` edge where the core clock falls, so a hold multicycle of one `CLK200` period from them to the core clock says so, and setup is timed in full. The register bus host is clocked from the `clk_core` port, whose edge comes about 1.7 ns before the register file's at the slow corner, so once the tree is built the SDC puts a generated clock `clk_core_port` on the port and times the bus against it. The bus gets 4 ns of the core period on either side of the port with a hold budget of zero, and the outputs to the AFE get 4 ns against the core registers' mean clock arrival. The reset port is asynchronous, and every cell and net carries a 5 % derate, early and late.

| Figure | Flow of commit 9bcd9d4 |
|---|---|
| Wall time on 3 threads | 361 s |
| Cells, flip-flops after synthesis | 11,655, 1133 |
| Setup slack, slow and fast | 0.511 ns, 1.692 ns |
| Hold slack, slow and fast | 0.333 ns, 0.107 ns |
| Route and antenna violations | 0, 0 |

## Model

The Python model builds the channel from the same RLGC file as the SPICE ladder, with scikit-rf, and loads it with the front end's input impedance from an AC run of the transistor front end at the corner. The CTLE transfer from the same run follows. The pulse response spans 524 ns, so the coupling tail is kept. Sampling instants are absolute: the bench clock's crossing plus the clock-path delay of each interpolator at each code, measured by the `pi` bench with the lane's loads, plus the aperture of the data or the edge sampler.

### Statistical eye

The eye is the distribution of the sampler input at every phase, on a 2 ps grid over two UI, for random data. The four bits either side of the cursor are enumerated, and every boundary between them carries the stated jitter: each falling edge is late by a delay drawn uniformly from 0 to 0.1 UI, and each edge, rising or falling, has 0.01 UI rms of Gaussian jitter. Because a boundary's jitter only matters where there is a transition, the transitions are summed as step responses, and the patterns are summed as a chain over the bits, so the cost grows with the number of bits and not with the number of patterns. Farther bits add ISI without jitter. Terms above 1 mV are convolved exactly, and the many small terms of the coupling tail enter as one Gaussian of their variance (3.1 mV rms at tt). The front end's output noise from a `.noise` run at the corner (`bench/frontend_noise.sp`, channel and source included, 0.37 mV rms at tt) is added as a Gaussian. The distributions live on a 4096-bin voltage grid and are convolved through the FFT, which leaves a floor near 1e-15, three decades below the 1e-12 that the margin is taken at.

Each sampler decides against its own threshold. Calibration leaves every comparator somewhere within one trim step of its zero, because the search keeps the first code above zero, so the margin is taken with each of the four thresholds exactly one trim step off zero, at the signs that hurt most (see below). The step is the mean step that `bench/sampler.sp` measures at the corner in the same run (`lsb_data_mv`, `lsb_edge_mv`). The trims that the product calibration leaves on the model (`tclsh tb/logic.tcl startup`) still choose the edge offset, and the margin at those calibrated thresholds is printed beside the other as `margin_calibrated_ui`.

### Lock point, edge offset and margin

The detector votes only on rising transitions, so the lock is where the late share of the votes of E0 and E1 together, for a 0 to 1 boundary, is one half. It is found at each of the 64 edge codes with the measured delays, so the half skew of the edge clocks and the edge samplers' residual offsets move it as they would on silicon. The data instants then follow from the data clock at the edge code less the edge offset, which carries the INL of both codes and the data-to-edge skew as measured.

Late falling edges close the eye from the left only, so the eye centre lies later than half a UI after the rising crossing. The model therefore tries every edge offset from 8 to 24 codes and keeps the one with the largest worst-case margin, 16 unless another is better. Start-up loads it (the product start-up runs again at that offset), and the lane uses it.

Tracking comes from the product logic on the model as well (`tclsh tb/logic.tcl track` at +200 and -200 ppm). Its data phase moves by the peak-to-peak dither about a mean that lags the 0 ppm lock. We take the dither as symmetric about that mean, so the data instant spreads from the lag less half the dither to the lag plus half of it, over both signs of the offset.

`margin_ui` is the distance from that spread of the data instant to the nearer edge of the eye where the error rate of the data sampler, at its own threshold, reaches 1e-12. It is the worst over the 64 codes and the two halves, with one trim step of residual at the worse sign on every comparator. For comparison the model also places the lock of a detector that votes on both edges, and prints how far the late falling edges move it and what margin it would leave at an offset of 16.

### Residual offsets and sensitivity

A data threshold off zero narrows its own half's eye. Because falling edges are only ever late, the eye is not symmetric in voltage, and a negative data threshold costs more than a positive one: it leaves the left edge of the eye to the zeros that follow a late falling edge. An edge threshold moves the lock of the rising-edge detector by the threshold over the slope of the rising crossing, and both halves' data instants move with it. Whether a later or an earlier lock hurts depends on where the whole-code edge offset and the tracking spread leave the data instant, and that changes with the amplitude.

We therefore do not assume the signs. The model evaluates all 16 combinations of two signs on the four comparators at the edge offset and tracking spread in use, and keeps the one with the smallest margin. Sixteen is every combination, so no interaction between the comparators is left out (E0 and E1 pull the same lock, and D0 and D1 share it), and each costs only a placement of the lock at the 64 codes, a fraction of a second beside the eye. Where one half sets the margin whatever the other half's data sign, the combination that leaves the other half less is kept, so each printed data sign is the worse one for its own half. The bench prints the residuals used (`residual_d0_mv` and so on) and the signs (`residual_sign_d0` and so on).

The edge offset is still chosen at the calibrated thresholds, because the residual signs of a part are not known when its offset register is loaded.

`sensitivity_mvppd` is the lowest launch amplitude, in mVppd into a matched 100 ohm load as the lane's `launch_mvppd`, at which the margin is still 0.15 UI. Only the pulse response scales with the amplitude. The front-end noise from the `.noise` run, the jitter, the clock delays and INL, the trim steps, the edge offset and the tracking spread in codes are held, and the lock is placed again at every amplitude, so the shift from the edge residuals grows as the crossing slope falls. The worst of the 16 sign combinations is taken again at each amplitude. A closed eye, or edge votes that never balance, count as a margin under the limit.

The search is a bisection over whole multiples of 1 mVppd from 1 to 200 mVppd. It fails with a message if the margin at 200 mVppd is already under 0.15 UI or if it still holds at 1 mVppd. The figures at 200 mVppd are printed before the search starts, so a failed search still shows the margin that stopped it. The result holds the limit and the step below it does not, both evaluated, and the search assumes that the margin rises with amplitude in between. It takes about 10 amplitudes and 15 s.

| Figure (model bench, model on the schematic blocks with the extracted sampler pair) | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c |
|---|---|---|---|
| Sampling margin, one trim step of residual, worst code and half (UI) | 0.291 | 0.297 | 0.281 |
| Sampling margin at the calibrated thresholds (UI) | 0.306 | 0.308 | 0.307 |
| Margin without the tracking spread, one trim step of residual (UI) | 0.320 | 0.312 | 0.311 |
| Sensitivity, launch amplitude for 0.15 UI (mVppd) | 24 | 21 | 38 |
| Margin at the sensitivity (UI) | 0.153 | 0.156 | 0.150 |
| Trim step, data and edge comparators (mV) | 4.41, 4.49 | 3.13, 3.20 | 5.87, 5.95 |
| Worse signs D0, E0, D1, E1 at 200 mVppd | -, +, -, + | -, +, -, + | -, -, -, - |
| Worse signs at the sensitivity | -, +, -, + | -, -, -, - | -, -, -, - |
| Lock shift from the edge residuals at 200 mVppd (ps) | 4.4 | 3.1 | -5.6 |
| Lock shift from the edge residuals at the sensitivity (ps) | 41.3 | -25.9 | -28.4 |
| Edge offset chosen (codes) | 14 | 15 | 15 |
| Lock point of E0 after the eye centre (UI) | 0.466 | 0.462 | 0.444 |
| Dither peak to peak at +200 / -200 ppm (codes) | 1.47 / 1.42 | 1.39 / 1.36 | 2.18 / 1.57 |
| Lag at +200 / -200 ppm (codes) | 0.22 / 0.23 | 0.26 / 0.28 | 0.12 / 0.14 |
| 1e-12 eye width at zero threshold (UI) | 0.716 | 0.699 | 0.727 |
| 1e-12 eye width of D0 at its residual (UI) | 0.700 | 0.687 | 0.702 |
| Both-edge detector: lock shift under falling jitter (UI) | 0.025 | 0.027 | 0.014 |
| Both-edge detector: margin at offset 16 (UI) | 0.301 | 0.299 | 0.282 |
| Front-end noise at the sampler input (mV rms) | 0.37 | 0.42 | 0.35 |
| Coupling-tail ISI taken as Gaussian (mV rms) | 3.1 | 3.2 | 3.0 |
| Calibrated thresholds D0, E0 (mV, all trims at 0) | 0.40, 0.40 | 0.04, 0.04 | 0.07, 0.07 |
| Bench wall time (s) | 414 | 269 | 441 |

These figures come from `KUDRA_SPICE_JOBS=2 signoff sim signoff/kudra.toml model --corner C -j 2`, one corner at a time, on the tree with the residual and the sensitivity search. They are model figures, with the model built from the schematic blocks and the extracted sampler pair at each corner. No trim moved from zero because the samplers have no mismatch in these runs. The wall times were taken while other benches shared the machine. One trim step costs 0.011 to 0.026 UI of margin at 200 mVppd, most at ff where the step is largest, and the row `sampling_margin` (at least 0.15 UI) holds at every corner with 0.13 UI to spare. Near the sensitivity the edge residuals dominate, because the lock shift grows to 26 to 41 ps as the crossing slope falls. The rising-edge lock moves by less than 0.003 UI under the falling-edge jitter, while a both-edge detector moves 0.014 to 0.027 UI late.

The provisional assert level of loss of signal, 40 mVppd, lies above these sensitivities. It does so with little room at ff, and the step used here is the mean step over the trim range. With mismatch the drawn pair left up to 6.28 mV at ff, and with that residual on every comparator the ff run's own files give a sensitivity of 41 mVppd (`doc/notes/model-trim-residual.md`).

The eye and the bathtub at tt, with the range of the data instant in red, are those of the clean-clone CI run, drawn at the calibrated threshold (`doc/plots/stat_eye_tt_1v20_27c.png` and `bathtub_tt_1v20_27c.png`, which `make lane` now writes at tt):

![Statistical eye at tt](plots/stat_eye_tt_1v20_27c.png)

![Bathtub at tt](plots/bathtub_tt_1v20_27c.png)

### Benches

The `model` bench simulates the blocks at the corner (front-end AC and noise, `pi`, aperture, sampler, `rx_term`), each in its own folder on one ngspice thread and at most three at once, writes the loop table, runs the product start-up and tracking on it, and prints the figures above. The far-end leak with `CAL` asserted comes from the `rx_term` deck's `cal_rejection_db`. The bench took 4.5 to 7.5 minutes a corner in the runs above, with the machine shared, most of it in the block simulations, and the `lane` bench 8.5 minutes at tt, 5 of them in the transistor deck (one `signoff sim` run each).

The planted fault `ctle_degeneration_cap_multiplier` (`tests/faults/`) gives the CTLE's degeneration capacitor the multiplier of the tail devices beside it, which moves the equalizer's zero from 354 MHz to 14 MHz. The front end then boosts the long tail of every pulse, the 1e-12 eye shrinks to about 0.31 UI, and `sampling_margin` falls to 0.096, 0.103 and 0.077 UI at tt, ss and ff (model bench on the patched schematic, against the limit of 0.15). Those runs came before the trim-step residual. The locked margin row is now printed by the `lane` bench at every corner, and the `model` bench runs at ss_1v14_105c alone for the project's row `model_margin_ss`, which is the row this fault must fail, so sign-off reruns one corner under it. On a patched copy of commit fbf48d5, `signoff sim signoff/kudra.toml model --corner ss_1v14_105c` gave a margin of 0.085 UI against 0.15 (model on the schematic blocks with the extracted pair), and the bench printed its figures without the sensitivity search, since the margin at 200 mVppd is already under the limit. Since the sampler deck takes every decision inside one transient, the fault is no longer caught: with the CTLE's outputs settling over tens of nanoseconds, that deck finds no deciding input at codes 31 and -31 at ss and stops, so the `model` bench has no margin (clean-clone CI run of commit 6293105, `doc/notes/ctle-fault-sampler-deck.md`, pending).

The `lane` bench runs the same block simulations and the start-up on the model, and then the whole transistor deck with the codes, the trims and the edge offset that the logic found: 40 preamble bits and 170 bits of PRBS7 from the bench source through the channel and the package. During the PRBS the edge code steps from two codes below the model's lock to two above, through the states that the product slew limiter produces. Two codes (31 ps) clear the spread of the rising crossings, which reaches about 30 ps at ss. The bench compares the words with the bits sent and counts an edge bit as an error wherever it differs from two equal data bits around it. The rising-edge votes of the transistor edge samples must be mostly early at the lower code and mostly late at the upper one, which places the transistor crossings within two codes of the model's lock and exposes an edge stream delivered a bit early or late. The data sampling clock must also lie within half a code of the model's instant.
