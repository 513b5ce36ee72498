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

RESULTS

## Failures met

FAILURES
