# Register sizing in the logic

The logic synthesised to 10,492 cells and 1,202 flip-flops (Yosys `synth -top kudra_logic` after `read_slang` of every file in `rtl/`, commit 28debad), against the Verification budget's aim of under 6,000 cells. Every register was then sized to what it has to hold:

| Register | Before | After | Why that width |
|---|---|---|---|
| time-outs (`LIMIT_*`) and the sequencer's cycle count | 20 bits | 16 bits | the longest default is 50000 cycles, and 128 words a trim in calibration needs about 34000 |
| settles (`*_SETTLE`) | 20 bits | 12 bits | the defaults are 1000 and 100 cycles, and the time-out cases write 1500 |
| PRBS count | 48-bit bit count, adding 20 a word | 44-bit word count, adding 1 | the same reach (about 49 hours at 100 MHz) with an incrementer |
| PRBS error count | 32 bits, compared against its limit less the word's errors | 32 bits, saturated by the carry of the sum | it has no bound in service, so it keeps the bus width |
| scan point errors | 32 bits | 25 bits | 255 intervals of 4095 words hold at most 20,884,500 errors |
| lock detector | early and late sums of 21 bits | total and early-late difference of 19 and 20 bits | a word holds at most 10 votes, and a window at most 2^15 words |
| register file | 32-bit words with constant bits | only the bits of each field | the map and its addresses are unchanged, and bits above a field read as zero |

The startup cases on the tt, ss and ff tables still reach SERVICE in 5341 core cycles with the 16-bit defaults.

Two ways that looked smaller were not. Reading the register words through a table indexed by the address, or through an explicit tree of 2:1 selects on the address bits, gave 1,785 cells in the register file against 1,582 for the case decode, because ABC turns the select tree into NAND gates. The lock detector's early-late test as two running sums (5L - 3E and 5E - 3L, whose signs give the test) gave 824 cells against 654 for the total and difference. What helped there was testing `4 |d| <= total` without forming |d|: the difference with its bits inverted when negative is |d| for d >= 0 and |d| - 1 below zero, so one comparison with the sign as its lowest bit covers both signs (601 cells). Testing the total against a quarter of the window as a mask of its upper bits, since the quarter is a power of two, took it to 565 cells.

Icarus rejects `'{default: '0}` as the reset of an unpacked array inside `always_ff` (a syntax error), so the forced trims are a packed array of four 7-bit fields.

After the change the logic synthesises to 9,649 cells and 1,133 flip-flops by the same command, and to 8,675 cells mapped onto the typical SG13G2 Liberty (`dfflibmap` and `abc -D 10000`), against 9,367 before. ABC moves the mapped count by a few tens of cells between equivalent netlists. The kit's own flow synthesis (the `synth` step of the OpenROAD flow with our `flow/config.mk`) gave 13,589 cells before and 12,225 after, with the same flip-flop counts. About 2,100 and 1,900 of those are buffers that ABC adds for its 3 ns target. By module the largest parts are now calibration (3,225 cells), the register file (1,582, of which about 1,130 are the read multiplexer over 570 readable bits), the eye scan (1,158) and the sequencer (804). The rest of the way to 6,000 cells lies mostly in those four.
