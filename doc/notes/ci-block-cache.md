# Shared block results and the chunked pi sweep

The lane and model benches both start with the same block simulations (front-end AC and noise, rx_term, aperture, sampler and the pi sweep), and the pi bench runs the pi sweep a third time. Within one sign-off run these now run once per corner. Each result is an entry in `block_cache/` of the run's own folder (the parent of `spec/BENCH/CORNER`), so it is emptied with the run and a fault's run has its own. `bench/block_cache.tcl` holds the code.

## Keys

An entry's key is a SHA-256 over what decides the result:

- each deck of the entry, with every `.include` replaced by the hash of what the file holds,
- for the cell netlist, only the part the deck reaches: lines outside any subcircuit and every subcircuit instantiated from the deck and its other includes, with comments dropped,
- the Tcl scripts that run and check the entry,
- every `SIGNOFF_` variable of the corner except the three paths (so the seed, temperature and supply are in it).

The lane and model netlists differ only in their title line, and the pi bench's netlist lacks rx_term, ctle and bias, which the pi deck never instantiates. All three benches therefore share the pi chunks. In a clean-clone CI run, the three pi sweeps of each corner wrote byte-identical waveforms, so it is the same simulation. A planted fault that changes a reached cell changes the key.

## Locking

A bench claims an entry only when it has a free run for it, by creating `NAME-KEY.lock` with `mkdir`, which only one process can do. The holder writes its process id into the lock, simulates in its own folder, checks the logs and outputs, copies the result to `NAME-KEY.part`, writes `complete` (holding the key) and renames the folder to `NAME-KEY` in one step. Readers accept only a folder whose `complete` holds their key, so a half-written entry is never read. A bench that finds an entry done copies it into its own folder, so every bench folder still holds what it used.

A failed run writes `NAME-KEY.failed` with the message, and every bench that needs the entry fails with it. A waiting bench whose lock holder has died without finishing (a time-out, for example) fails at once with a message naming the holder's folder, instead of waiting for its own time-out. Benches that start together divide the entries between them, because each claims one entry per free run and waits only once it has nothing of its own left to run. A lock is held only while its own simulation runs, which needs nothing from another bench, so two benches can never wait on each other.

## Run time

We ran the lane, model and pi benches together at tt, as `signoff sim -j 3 signoff/kudra.toml lane model pi --corner tt_1v20_27c` with one ngspice per bench (`KUDRA_SPICE_JOBS=1`), once before and once after this change. The pi bench also runs its cold row at -5 C, which no other bench shares.

| Wall time, s | Before | After |
|---|---|---|
| whole run | 1262 | 850 |
| model bench (model_seconds) | 688 | 281 |
| blocks of the model bench (blocks_seconds) | 624 | 229 |
| pi sweep at tt (sim_seconds) | 416 | 136 |
| transistor lane deck (lane_sim_seconds) | 601 | 582 |

The pi bench alone (`signoff sim signoff/kudra.toml pi --corner tt_1v20_27c`, both its temperatures) took 380 s before, with the two sweeps side by side, and 233 s after with `-j 1`, the three chunks of each sweep side by side. The sweep itself went from 349 s to 117 s at 27 C and from 376 s to 111 s at -5 C.

After the change the run's cache held one entry of each block and one of each pi chunk for both temperatures, so every block simulation ran once. The lane figures were the same apart from the three model lock figures listed below.

## The pi sweep in chunks

The sweep steps through 69 code settings of 4 ns after 15 ns of settling, 291 ns in all, and took 340 to 560 s as one ngspice run. It now runs as three decks of 23 steps, each its own ngspice and its own cache entry, so the benches of a run share the chunks out. Every bench then joins the chunks and runs the report itself, which takes seconds. A chunk after the first starts three steps before its own steps, the first of them held through the settling time. With only one step of history, the first codes of a chunk came out up to 0.5 ps off, because slow nodes lag a ramp of codes by about 0.2 ps one step later.

The chunks' waveforms are joined on the time of the long sweep and written to the same `pi_waves.txt`, so `pi_report` reads them unchanged. Two chunks overlap in the settled step before the later chunk's first own step, and the join is placed in that step at the middle of the widest gap between level crossings of any vector in either chunk. A crossing that the two chunks place a picosecond apart would otherwise be counted twice. The supply current is the time-weighted mean of the chunks' own steps. The chunk count is fixed at three, which matches the three runs a bench has at once, so the figures do not depend on the machine.

| Figure at tt_1v20_27c | One run | Three chunks |
|---|---|---|
| inl_deg | 2.06811 | 2.07216 |
| dnl_deg | 1.82274 | 1.82274 |
| skew_data_edge_ps | -0.00268 | -0.00467 |
| skew_data_edge_max_ps | 2.29829 | 2.29777 |
| skew_half_ps | 0.27543 | 0.27416 |
| skew_half_max_ps | 2.19788 | 2.19788 |
| min_pulse_ps | 486.809 | 486.758 |
| wrap_error_ps | 0.53735 | 0.53887 |
| delay_code0_ps | 634.217 | 634.217 |
| current_ma | 2.9937 | 2.9938 |
| sim_seconds | 348.8 | 153.6 |

No delay in `pi_delays.txt` moved by more than 0.19 ps. In the first chunk, which starts as the long sweep does, the largest change is 0.05 ps. In the other two it is 0.15 and 0.19 ps, and changes of that size still occur seven and more steps after a chunk's start, where its history is the same as in the long sweep. They come from a different sequence of time steps, not from the join, and are well inside the sweep's wrap error of 0.54 ps (the same code measured at its start and at its end).

The model bench reads the delay table, so the figures that depend on it moved too. At tt these are the only model figures that changed (besides the wall times and the pi figures above):

| Model figure at tt_1v20_27c | One run | Three chunks |
|---|---|---|
| dither_codes_pp_plus | 1.544 | 1.448 |
| dither_codes_pp_minus | 1.488 | 1.440 |
| lag_codes_plus | 0.192 | 0.191 |
| lag_codes_minus | 0.202 | 0.204 |
| spread_low_codes | -0.58 | -0.533 |
| spread_high_codes | 0.964 | 0.924 |
| margin_ui | 0.305151 | 0.306401 |
| both_edge_margin_ui | 0.307032 | 0.308501 |
| margin_offset_15_ui | 0.331846 | 0.331977 |
| lock_ui | 0.457999 | 0.457993 |
| lock_shift_ps | 0.489396 | 0.489468 |
| rising_lock_shift_ui | 0.00160491 | 0.00160518 |
| both_edge_lock_shift_ui | 0.0225239 | 0.0225241 |
