# Crossed corners

The locked corners pair slow transistors with the low supply, the hot end and worst-case passives (ss_1v14_105c), and fast transistors with the high supply, the cold end and best-case passives (ff_1v26_m5c). The specification's ranges (1.2 V within 5 %, -5 to 105 C) also allow the crossings below, and the kit's passives vary independently of the transistors. `make crossed` (`bench/crossed.tcl`) runs each block's shortest bench once at each of them, outside CI, on the schematic netlists with estimated wire loads.

| run | MOS | res, cap | hbt | supply | temperature |
|---|---|---|---|---|---|
| ss_1v14_m5c | ss | wcs | wcs | 1.14 V | -5 C |
| ff_1v14_105c | ff | bcs | bcs | 1.14 V | 105 C |
| ss_1v14_105c_rcbcs | ss | bcs | wcs | 1.14 V | 105 C |
| ff_1v26_m5c_rcwcs | ff | wcs | bcs | 1.26 V | -5 C |

## How the runs are made

The script writes the same header that sign-off writes for a corner: the kit's `mos_`, `res_`, `cap_`, `hbt_` and `dio_` sections (the diodes follow the MOS corner), the bondpad library, the temperature and `vdd`. It includes every cell netlist from `build/netlist`, composes each deck bench as the lane bench does (`bench/spice_run.tcl`), and runs `bench/pi.tcl` with the header and netlist as arguments. Every run has one ngspice thread and its own folder, `build/crossed/RUN/BENCH`, and the runs go one at a time. Each bench's figures are printed against the rows of `signoff/kudra.toml` and the locked limits that name them, and the script exits non-zero when any deck fails or any row that holds at every corner is missed. Rows that hold at named corners only are printed for information.

Run at the locked corners by name, the script reproduces sign-off's own decks: `rx_term` at ss_1v14_105c gives the same 196.35 ns and 22.922 dB as `signoff sim`, and sign-off's `at` run of ff_1v26_m5c at 1.14 V and 105 C gives the same 76.729 ns as ff_1v14_105c.

## Results

Every figure below comes from the schematic netlists, from the run folder `build/crossed/RUN/BENCH` of the last run of each bench at each crossing. The bias resistors of `rx_term` are the mended ones (see below), and the sampler pair has the 7-bit trim, except in the two `pi` runs at ss_1v14_m5c and ff_1v14_105c, which were made with the 6-bit pair. The interpolator's logic clocks do not see the trim. The sampler bench ran one nominal sample per crossing, without mismatch.

| bench | figure | ss_1v14_m5c | ff_1v14_105c | ss_1v14_105c_rcbcs | ff_1v26_m5c_rcwcs | limit |
|---|---|---|---|---|---|---|
| rx_term | coupling time constant (ns) | 471.1 | 118.0 | 182.7 | 470.8 | at least 100 |
| rx_term | CAL rejection (dB) | 23.6 | 27.9 | 24.5 | 28.2 | at least 20 |
| ctle | CTLE gain at 1 MHz (dB) | 1.88 | 0.12 | 0.54 | 1.56 |  |
| ctle | CTLE boost at 1 GHz (dB) | 6.43 | 4.58 | 4.65 | 6.33 |  |
| ctle | CTLE tail headroom (V) | 0.101 | 0.147 | 0.053 | 0.298 |  |
| ctle | CTLE pair headroom (V) | 0.206 | 0.061 | 0.174 | 0.097 |  |
| aperture | data aperture after the clock (ps) | 46.8 | 33.8 | 43.4 | 31.8 |  |
| aperture | clock to output at 1 mV (ps) | 475 | 273 | 420 | 233 |  |
| pi | interpolator codes | 64 | 64 | 64 | 64 | 64 |
| pi | INL (deg) | 5.0 | 2.3 | 5.2 | 4.5 | at most 18 |
| pi | data-to-edge skew (ps) | 0.01 | 0.00 | 0.01 | 0.02 | at most 7.5 |
| pi | half skew (ps) | 1.35 | 0.16 | 0.99 | -0.28 | at most 7.5 |
| pi | shortest logic clock pulse (ps) | 348.7 | 486.1 | 299.8 | 492.2 | at least 350 |
| retimer | retimed bit errors | 0 | 0 | 0 | 0 | 0 |
| retimer | setup into DLCK (ps) | 477 | 596 | 500 | 618 |  |
| retimer | demux5 hold need, retimer bench (ps) | -143.2 | -77.5 | -132.3 | -59.8 |  |
| retimer | hold margin retimer to demux5 (ps) | 193.2 | 106.8 | 181.9 | 82.6 | at least 0 |
| retimer | hold margin into the word flip-flops (ps) | 282.2 | 138.9 | 249.2 | 109.8 | at least 0 |
| demux | word bit errors | 0 | 0 | 0 | 0 | 0 |
| demux | LOAD one clock in five | 1 | 1 | 1 | 1 | 1 |
| demux | divider recovery | 1 | 1 | 1 | 1 | 1 |
| demux | earliest word change after CLK200 (ns) | 2.81 | 2.89 | 2.82 | 2.90 | at least 1.5 |
| demux | latest word change after CLK200 (ns) | 2.87 | 2.92 | 2.87 | 2.93 | at most 3.5 |
| demux | hold margin, divider bench (ps) | 275.5 | 149.6 | 259.2 | 117.3 | at least 0 |
| sampler | offset after trim (mV) | 1.11 | 1.10 | 2.11 | 3.50 | at most 12 |
| sampler | trim reach up (mV) | 170.7 | 224.2 | 165.9 | 325.4 | at least 45 |
| sampler | trim reach down (mV) | 176.0 | 227.7 | 167.9 | 323.2 | at least 45 |
| sampler | trim step, data (mV) | 2.76 | 3.60 | 2.65 | 5.18 |  |

Rows that hold at the locked corners only (`coupling_time_constant_typical` at tt, the sampler rows with their 10 mismatch samples) were compared for information. The `ctle` and aperture benches have no row. At ff_1v14_105c the CTLE keeps 61 mV of pair headroom and 4.6 dB of boost at 1 GHz (5.6 dB at tt), and at ss_1v14_105c_rcbcs 53 mV of tail headroom. No lane ran at any crossing, so the effect on the eye is not known.

## Failures met

| run | bench | what failed | state |
|---|---|---|---|
| ff_1v14_105c | `rx_term` | coupling time constant 76.7 ns, against at least 100 ns | mended in attempt 1 (`frontend-coupling-leak.md`), now 118.0 ns |
| ss_1v14_105c_rcbcs | `rx_term` | coupling time constant 99.5 ns | mended by the same change, now 182.7 ns |
| ss_1v14_m5c | `pi` | shortest logic clock pulse 348.7 ps, against at least 350 ps | mended in the third attempt (`pi-duty-crossed.md`): 392.8 ps in sign-off's run of the row at ss_1v14_105c and -5 C |
| ss_1v14_105c_rcbcs | `pi` | shortest logic clock pulse 299.8 ps | mended by the same change: 367.8 ps (`tclsh bench/crossed.tcl -crossing ss_1v14_105c_rcbcs -bench pi`, schematic, extracted samplers as the load) |
| ss_1v14_m5c | `retimer`, `demux` | both decks quit with `measure_failures = 1`: the hold sweep of the spare `demux5` took no falling D edge, because at ss and -5 C that boundary lies below the sweep | the need of a sign whose boundary lies below the sweep is now bounded from above by its earliest kept edge, and both decks pass (the rising edge sets the need) |

Sign-off can hold a crossing of supply and temperature with `at` on a locked corner, but takes res and cap only from a corner, so the passives crossings can't be rows. Two rows were added to `signoff/kudra.toml`: `coupling_time_constant_hot_fast` (ff_1v26_m5c at 1.14 V and 105 C) and `pi_shortest_pulse_cold_slow` (ss_1v14_105c at -5 C). Sign-off's own run of that row with the 7-bit pair gave 344.7 ps before the third converter attempt and 392.8 ps after it.

After the changes, one lane at tt_1v20_27c (`signoff sim signoff/kudra.toml lane --corner tt_1v20_27c`, schematic, 7-bit pair, 166 kohm bias resistors) met every lane row: 0 errors in 170 bits, eye height 170.2 mV, 4.02 pJ/bit, model agreement 5.4 % in height and 0.4 % in width. The lane was not run at ss or ff.

## Every bench at the operating point

Since the benches were brought to the slice's operating point (the sampler, aperture and retimer decks fed from `rx_term` and `ctle` with `CAL` asserted, the interpolators biased from the `bias` cell, every control bit through a kit buffer, and a kit buffer on each trim magnitude bit inside the drawn pair), `make crossed` ran again on commit 55e9275 (`KUDRA_SPICE_JOBS=2 tclsh bench/crossed.tcl`, schematic netlists with the extracted sampler pair, one nominal sample without mismatch in the sampler bench).

| bench | figure | ss_1v14_m5c | ff_1v14_105c | ss_1v14_105c_rcbcs | ff_1v26_m5c_rcwcs | limit |
|---|---|---|---|---|---|---|
| rx_term | coupling time constant (ns) | 471.1 | 118.0 | 182.7 | 470.8 | at least 100 |
| rx_term | CAL rejection (dB) | 23.6 | 27.9 | 24.5 | 28.2 | at least 20 |
| ctle | CTLE boost at 1 GHz (dB) | 6.25 | 4.45 | 4.53 | 6.15 |  |
| ctle | CTLE tail headroom (V) | 0.101 | 0.147 | 0.053 | 0.298 |  |
| ctle | CTLE pair headroom (V) | 0.206 | 0.061 | 0.174 | 0.097 |  |
| aperture | data / edge aperture after the clock (ps) | 82.5 / 86.9 | 55.9 / 55.1 | 86.6 / 88.7 | 47.7 / 48.6 |  |
| aperture | clock to output at 1 mV (ps) | 600 | 367 | 573 | 293 |  |
| pi | interpolator codes | 64 | 64 | 64 | 64 | 64 |
| pi | INL (deg) | 6.8 | 2.1 | 5.6 | 4.5 | at most 18 |
| pi | data-to-edge skew (ps) | 0.02 | -0.02 | 0.03 | 0.03 | at most 7.5 |
| pi | half skew (ps) | 2.05 | 0.10 | 0.71 | -0.09 | at most 7.5 |
| pi | shortest logic clock pulse (ps) | 352.1 | 480.7 | **333.1** | 485.8 | at least 350 |
| retimer | retimed bit errors | 0 | 0 | 0 | 0 | 0 |
| retimer | setup into DLCK (ps) | 487 | 596 | 359 | 618 |  |
| retimer | hold margin retimer to demux5 (ps) | 191.5 | 106.6 | 181.9 | 83.0 | at least 0 |
| retimer | hold margin into the word flip-flops (ps) | 276.8 | 138.3 | 246.2 | 110.2 | at least 0 |
| demux | earliest / latest word change after CLK200 (ns) | 2.81 / 2.87 | 2.89 / 2.92 | 2.82 / 2.87 | 2.90 / 2.93 | 1.5 to 3.5 |
| demux | hold margin, divider bench (ps) | 275.5 | 149.6 | 259.2 | 117.3 | at least 0 |
| sampler | offset after trim (mV) | 3.01 | 0.50 | 0.63 | 0.64 | at most 12 |
| sampler | trim reach up / down (mV) | 270.5 / 269.5 | 241.9 / 246.8 | 187.9 / 192.2 | 308.2 / 309.4 | at least 45 |

Every row passed except the shortest logic clock pulse at ss with best-case passives (bold). The coupling time constant at ff_1v14_105c, 118.0 ns, meets the 100 ns that holds there (`coupling_time_constant_hot_fast`); the script also prints it against the 140 ns of the typical row, which holds at tt only. The aperture and the 1 mV clock-to-output are later than in the table above, since the pair now sits at the CTLE's own output level and is the drawn layout.

At ss with best-case passives the pulse misses the 350 ps of `pi_shortest_pulse` again (367.8 ps before, with the ideal 50 uA bias). The converter's three recorded attempts (`doc/notes/pi-duty-crossed.md`) were made with the ideal bias, and the bias cell moves the CML stage's tail current with the passive corner, which the ideal source did not. The miss stays in `signoff/pending` (crossed_pi_pulse_ss_bcs).

