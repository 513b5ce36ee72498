# Kudra design

Kudra receives 2 GBd NRZ from the limiting amplifier of an optical module and delivers a 20-bit word at 100 MHz. The analog part is one slice of transistor-level leaf cells, clocked at half rate by two phase interpolators fed from 1 GHz quadrature bench clocks. The logic closes a clock and data recovery loop whose phase detector votes on rising data transitions only. This note describes the slice as it is built today; the parts that are not built yet are listed in `signoff/pending`. Every figure here comes from the schematic netlists with estimated wire loads, from the bench named beside it, run through `signoff sim` or `signoff run` at the corners given; none comes from an extracted layout.

## Signal path

The pads see the channel and the package (200 fF a pin). `rx_term` terminates each pad in 50 ohm (rppd) to a centre tap held by a MIM decap, and couples the pads to the CTLE gates through 1.5 pF MIM capacitors. The gates are biased to `VCM` through 90 kohm rhigh resistors, which gives a coupling time constant of 175 ns at tt and 129 ns at ff (`rx_term` bench). Because the source holds both legs at the common mode through the operating point and then sends a balanced 1010 preamble, the coupling capacitors start without a stored offset.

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

The aperture, measured by sliding a step across the input against the real clock, is 43 ps after the clock's mid-rail crossing at tt, 53 ps at ss and 37 ps at ff. A 1 mV input reaches the latch output 329, 408 and 238 ps after the clock. These come from `bench/sampler_aperture.sp` run by hand on the schematic with nominal models, the way the lane bench runs it. The aperture is 8 to 10 ps later than with the 6-bit trim. The 32-unit weights account for up to 4 ps of it, and the neutralization devices with the larger load of the second pair for the rest.

### Offset and trim range with mismatch

The `sampler` bench (`bench/sampler.sp`) runs one mismatch sample a run. It drives one `sampler_pair` from the CTLE's source resistance, with the other pair's input capacitance and the retimer inputs as loads, and clocks it from CMOS drivers a quarter period apart, as in the lane. It first calibrates as the logic does: with zero differential input it halves the codes from -64 to 64 for both comparators at once and keeps the lowest code that reads 0. A comparator that still reads 1 at code 63, or reads 0 already at code -63, fails the run with a message. It then finds each comparator's threshold by bisection at codes +63 and -63, at the chosen code and two codes either side of it, and at code 0, while the other comparator holds its chosen code. Each decision is one transient from the operating point, read from the latches 0.85 ns after the edge clock.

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

Results of `signoff sim signoff/kudra.toml sampler -j 3` on the schematic, 10 samples at each corner (run started Sun Dec 20 05:03:21 UTC 2026):

| Corner | `offset_mv` worst | `trim_up_mv` least | `trim_down_mv` least | `trim_step_max_mv` worst | `lsb_data_mv`, `lsb_edge_mv` | Untrimmed offsets | Time a sample |
|---|---|---|---|---|---|---|---|
| tt_1v20_27c | 3.68 (sample 7) | 239.7 | 232.4 | 4.49 | 3.87 to 4.04 | -12.9 to 11.7 | 45 s (51 s at most) |
| ss_1v14_105c | 2.19 (sample 6) | 169.5 | 166.0 | 3.42 | 2.75 to 2.91 | -13.5 to 12.3 | 42 s (45 s at most) |
| ff_1v26_m5c | 4.65 (sample 8) | 325.9 | 301.4 | 10.54 | 5.24 to 5.47 | -12.6 to 11.6 | 46 s (54 s at most) |

Every row holds at every corner: `sampler_offset` and its stretch row with 4.65 mV at worst (ff sample 8, the edge comparator), against 12 and 6 mV, and `trim_range_up` and `trim_range_down` with 169.5 and 166.0 mV at ss, against 45 mV. The times are wall-clock seconds with three samples running at once on one thread each. The 10.5 mV step at ff is one edge comparator (sample 1) whose threshold at code 2 moves by 6 mV when the data comparator is clocked, one code away from its chosen code. Its residual is 0.88 mV. The rest of the steps are 2.6 to 5.8 mV.

The per-sample untrimmed offsets and mean steps of that run are in `tests/cases/sampler/mismatch_<corner>.txt`, for the logic bench.

## Clocks

`clk_receiver` buffers the four bench clocks with deliberately slow second stages, so that the I and Q tail currents in the interpolators overlap. Each `pi` steers 16 unit tails of 50 uA between an I pair and a Q pair, with a polarity select on each branch, into CML loads with a filter capacitor, and then through a symmetric converter to CMOS. Two buffer chains follow: the sampler branch drives only the two samplers of its phase, and the logic branch drives the retimer, the four `demux5` and `div5` (data instance) or the retimer and a dummy of five inverter gates (edge instance). Every logic clock pin in those cells is a single local inverter, so the dummy is about 11 fF, not the 260 fF a flop count would suggest.

A code c from 0 to 63 is one step of 5.625 degrees (15.6 ps). The logic decodes it into the two polarity bits and a 16-bit thermometer weight of the Q branch. The edge code is the data code plus 16.

## Retiming and words

The retimer captures D0 and E0 on the next rising edge of their own clocks, and D1 and E1 in latches that close on the rising edge of their own complement clocks, so the half-1 samples reach the common `DLCK` launch half a cycle earlier than a flip-flop would let them. All four samples of one 1 GHz cycle leave on the same `DLCK` edge, two cycles after D0 was taken. The tightest setup into that edge is 485 ps at ss (`retimer` bench).

Each `demux5` shifts one stream on `DLCK` and captures five bits on the edge where `LOAD` is high. `div5` is a three-flop shift counter whose unused states reach the cycle within two clocks. `LOAD` comes straight from a register, and `CLK200` rises three `DLCK` cycles before the load edge, so the words change 2.8 to 2.9 ns after `CLK200` rises, just before its falling edge (`demux` bench, every corner). The logic therefore captures them on the rising edge with about 2 ns of setup and 2.8 ns of hold.

| Word bit | Source |
|---|---|
| `DATA[2i]` | half-0 data sampler, bit i of its `demux5` |
| `DATA[2i+1]` | half-1 data sampler |
| `EDGE[2i]` | half-0 edge sampler, between `DATA[2i]` and `DATA[2i+1]` |
| `EDGE[2i+1]` | half-1 edge sampler, between `DATA[2i+1]` and the next bit |

## Logic

The gearbox takes the 10-bit words on `CLK200` and forms 20-bit words on the core clock, which is `CLK200` divided by two. The phase detector looks at every pair of data bits that goes from 0 to 1, including the pair across the word boundary, and reads the edge sample between them: 0 means the clock is early, 1 that it is late. The loop adds the votes of each word into a phase accumulator with 16 fraction bits (proportional gain 1/32 code a vote) and into a frequency register (integral path), and the integer part of the accumulator is the data code. Both interpolator codes go through slew limiters that move at most one code a core cycle, the shorter way round, and flip a polarity only in a cycle of its own while that branch's weight is zero.

## Model and lane bench

The Python model builds the channel from the same RLGC file as the SPICE ladder, with scikit-rf, and loads it with the front end's input impedance from an AC run of the transistor front end at the corner. The CTLE transfer from the same run follows. The pulse response spans 524 ns, so the coupling tail is kept. Sampling instants are absolute: the bench clock's crossing plus the clock-path delay of each interpolator at each code, measured by the `pi` bench with the lane's loads, plus the sampler aperture.

The `lane` bench does this at each corner, writes the loop table, runs the product RTL on it in Icarus until the codes lock, and then runs the whole transistor deck with those codes: 40 preamble bits and 170 bits of PRBS7 from the bench source through the channel and the package. During the PRBS the edge code steps from two codes below the model's lock to two above, through the states that the product slew limiter produces. Two codes (31 ps) clear the spread of the rising crossings, which reaches about 30 ps at ss. The bench compares the words with the bits sent and counts an edge bit as an error wherever it differs from two equal data bits around it. The rising-edge votes of the transistor edge samples must be mostly early at the lower code and mostly late at the upper one, which places the transistor crossings within two codes of the model's lock and exposes an edge stream delivered a bit early or late. The data sampling clock must also lie within half a code of the model's instant.
