# Kudra design

Kudra receives 2 GBd NRZ from the limiting amplifier of an optical module and delivers a 20-bit word at 100 MHz. The analog part is one slice of transistor-level leaf cells, clocked at half rate by two phase interpolators fed from 1 GHz quadrature bench clocks. The logic closes a clock and data recovery loop whose phase detector votes on rising data transitions only. This note describes the slice as it is built today; the parts that are not built yet are listed in `signoff/pending`. Every figure here comes from the schematic netlists with estimated wire loads, from the bench named beside it, run through `signoff sim` or `signoff run` at the corners given; none comes from an extracted layout.

## Signal path

The pads see the channel and the package (200 fF a pin). `rx_term` terminates each pad in 50 ohm (rppd) to a centre tap held by a MIM decap, and couples the pads to the CTLE gates through 1.5 pF MIM capacitors. The gates are biased to `VCM` through 166 kohm rhigh resistors, which gives a coupling time constant of 322 ns at tt and 238 ns at ff (`rx_term` bench). They are that long because at ff, 1.14 V and 105 C the CAL switch leaks and the resistors are at their lowest, which still leaves 118 ns there. Because the source holds both legs at the common mode through the operating point and then sends a balanced 1010 preamble, the coupling capacitors start without a stored offset.

`VCM` sits 80 mV below VDD. At ss_1v14_105c the CTLE tail needs about 0.40 V of drain voltage to stay saturated, and a mid-rail input common mode left it in its knee. Taking `VCM` from VDD keeps the pair's drain-source voltage nearly independent of the supply. The price is that only a PMOS can tie the gates to `VCM`, so `CAL` is one 250 um PMOS across INP and INN plus two small ties to `VCM`. It rejects the far end's data by 23 dB at ss and costs about 1.5 dB of in-band signal (`rx_term` bench).

`ctle` is one NMOS pair (80u x 0.15u, about 1.1 mV offset sigma) with 280 ohm rppd loads and an RS-CS degeneration of 260 ohm and 1.73 pF between split tails. It draws 2.5 mA, has about 1 dB of gain at low frequency and 5.6 dB of boost at 1 GHz, and its output common mode is 0.76 to 0.93 V over the corners (`ctle` bench). It drives four sampler inputs and about 20 fF of wire a side.

## Samplers

`sampler_pair` holds the data and the edge StrongARM of one half, each followed by a NAND set-reset latch. Half 0 samples on the true interpolator clocks, half 1 on their complements. Each comparator has a 6-bit sign-magnitude trim. A positive code raises the input-referred threshold by about 3.3 mV a step at tt (2.3 mV at ss, 4.6 mV at ff), with about 70 mV of reach each way at ss (`bench/sampler.sp` without mismatch). The aperture, measured by sliding a step across the input against the real clock, is 35 ps after the clock's mid-rail crossing at tt (`bench/sampler_aperture.sp`, as the lane bench runs it).

## Clocks

`clk_receiver` buffers the four bench clocks with deliberately slow second stages, so that the I and Q tail currents in the interpolators overlap. Each `pi` steers 16 unit tails of 50 uA between an I pair and a Q pair, with a polarity select on each branch, into CML loads with a filter capacitor, and then through a symmetric converter to CMOS. Two buffer chains follow: the sampler branch drives only the two samplers of its phase, and the logic branch drives the retimer, the four `demux5` and `div5` (data instance) or the retimer and a dummy of five inverter gates (edge instance). Every logic clock pin in those cells is a single local inverter, so the dummy is about 11 fF, not the 260 fF a flop count would suggest.

A code c from 0 to 63 is one step of 5.625 degrees (15.6 ps). The logic decodes it into the two polarity bits and a 16-bit thermometer weight of the Q branch. The edge code is the data code plus 16.

## Retiming and words

The retimer captures D0 and E0 on the next rising edge of their own clocks, and D1 and E1 in latches that close on the rising edge of their own complement clocks, so the half-1 samples reach the common `DLCK` launch half a cycle earlier than a flip-flop would let them. All four samples of one 1 GHz cycle leave on the same `DLCK` edge, two cycles after D0 was taken. The tightest setup into that edge is 485 ps at ss (`retimer` bench).

Each `demux5` shifts one stream on `DLCK` and captures five bits on the edge where `LOAD` is high. `div5` is a three-flop shift counter whose unused states reach the cycle within two clocks. `LOAD` comes straight from a register, and `CLK200` rises three `DLCK` cycles before the load edge, so the words change 2.8 to 2.9 ns after `CLK200` rises, just before its falling edge (`demux` bench, every corner). The logic therefore captures them on the rising edge with about 2 ns of setup and 2.8 ns of hold.

The retimer outputs and `LOAD` are launched on the same `DLCK` edge that `demux5` captures on, so these transfers need hold margin rather than setup. The `demux5` flip-flop's master closes with the inverted clock, one inverter ahead of the clock pin's mid-rail crossing, so its hold need against that crossing is negative: about -95 ps at tt, -150 ps at ss and -55 to -71 ps at ff, measured in each run on a spare `demux5` whose data edge sweeps through the capture in 10 ps steps. The earliest change of a `demux5` D after the capturing edge, less that need, is the hold margin:

| Transfer | tt_1v20_27c | ss_1v14_105c | ff_1v26_m5c | Bench |
|---|---|---|---|---|
| retimer to `demux5` DIN | 128 ps | 200 ps | 93 ps | `retimer` |
| `LOAD` and the shift register to the word flip-flops | 170 ps | 276 ps | 119 ps | `retimer` |
| the same, divider bench | 179 ps | 275 ps | 110 ps | `demux` |

The ff margin is the smallest, as expected for a hold path.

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
