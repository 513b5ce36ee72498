# Flow run time

`tclsh flow/run.tcl` must take the logic from RTL to a routed and timed design in at most 400 s on three threads (`KUDRA_FLOW_JOBS=3`). The detailed router takes most of that time. It gets through the design quickly only when its first pass leaves few violations, so the changes below mostly give the router room around the pins and keep it off Metal2.

## Where the time went

A clean run on two cores took 3138 s, and the last CI run 1880 s on four threads. The repair after global routing ran to its pass limit, and the detailed router needed about 10 passes. The first run of this series, with ABC timed at the core period and nothing else changed, shows why:

| Step | Run 1 |
|---|---|
| Synthesis | 33 s, 13,589 cells |
| Floorplan and placement | 27 s |
| Clock tree and repair | 27 s |
| Global routing | 149 s, of which pin access 68 s and repair 59 s |
| Detailed routing, first pass | 337 s, 6437 violations |
| Detailed routing, second pass | 307 s, 3392 violations |

That run was stopped in the third pass of the detailed router, 990 s after its start. The repair after global routing stalled at -0.388 ns on the eye scan's word counter (the flow's view with both corners loaded). It made no progress in the last 278 of its 628 passes.

## Changes and their runs

Every run below is a clean `KUDRA_FLOW_JOBS=3 tclsh flow/run.tcl` on this machine, with no other flow running beside it. Each row keeps the changes of the rows above it.

| Run | Change | Whole run | Global routing | Detailed routing (passes, violations after the first) |
|---|---|---|---|---|
| 2 | ABC with the area script, `CORE_UTILIZATION` 45 to 35, one site of padding on each side of every cell | 833 s | 94 s | 612 s (5, 4587), then an antenna repair with 3 more passes |
| 3 | RTL with sized registers, bus clock on the `clk_core` port, Metal2 adjustment 0.65 | 532 s | 59 s | 359 s (18, 2334), then an antenna repair with 3 more passes |
| 4 | `CORE_MARGIN` 17.5 to 25 um, diodes with a 20 % antenna margin after global routing | 421 s | 56 s | 250 s (5, 2373), no antenna repair |
| 5 | Metal2 adjustment 0.75, setup margin of the flow's repair 0.2 to 0.1 ns | 365 s | 53 s | 205 s (4, 2026), no antenna repair |
| 6 | none, run 5 again | 371 s | 53 s | 209 s (4, 2026), no antenna repair |
| 7 | Metal2 adjustment 0.85 | 361 s | 53 s | 197 s (4, 1854), no antenna repair |

Pin access fell from 68 s to 6 s in run 2. That is most likely the padding, since the access points of neighbouring cells no longer interfere, but run 2 did not separate its three changes. The area script gave 12,362 cells against 13,589 and took synthesis from 33 s to 11 s. ABC's target made no difference to the speed script's count (13,589 cells at 3 ns and at 10 ns).

After run 2, nearly every violation left by the detailed router was a short or a spacing error on Metal2 (1723 of 1774 after its second pass). Metal2 is the first routing layer above the pins, so it also carries every pin via. The global router had put 40 % of its Metal2 capacity to use and under 8 % of Metal4's. With the Metal2 adjustment at 0.65 its demand fell from 34,196 to 21,475 and Metal4's rose from 6473 to 13,969. The first pass then left 2334 violations instead of 4587 and took 82 s instead of 176 s. At 0.75 the demand moved on to 15,072 on Metal2 and 19,982 on Metal4, and the router needed four passes (2026, 238, 132 and 0 violations). At 0.85 it was 10,536 on Metal2 and 24,232 on Metal4, with 1854, 173, 86 and 0 violations. That gain is small, 8 to 12 s of routing against runs 5 and 6, but it was kept.

In run 3 the router spent 14 passes on a single spacing error between the `clk200` pin and a via stack of the power ring. The platform's 17.5 um core margin puts the outer ring 1.26 um inside the die edge, and at every row the ring's stack reaches down to Metal1 beside the pins, which sit on the edge. With a 25 um margin the ring lies 8.94 um inside the edge, and the router can leave a pin before it meets a stack.

Both runs 2 and 3 finished the detailed router with one antenna violation. The flow's repair then added diodes and routed again (54 s in run 3). Repairing the global routes with a 20 % margin on the antenna ratio found nothing more in run 4, and its detailed route left no antenna violation.

The setup margin of the flow's own repair came down from 0.2 ns to 0.1 ns in run 5, because our timing had kept 0.6 ns of setup slack at the slow corner. The repair after the clock tree then took 16 s instead of 19 s and the one after global routing 29 s instead of 34 s. Both reach their target now (0.113 ns and 0.104 ns in run 7), so neither runs to its pass limit. Hold repair ends between -0.07 and +0.01 ns on the bus inputs in the flow's view. That view loads both corners in one session and gives the port clock the slow corner's latency at the fast one too, so it sees hold misses that our timing, one corner a session, does not (see the note "Register bus timed from the clk_core port").

Runs 5 and 6 of the same flow gave the same figures and violation counts, since the tools run with fixed seeds, and their wall times differed by 6 s.

The kit's one stock design for this platform, `gcd`, uses 20 % utilisation with a placement density of 0.88 and the platform's tracks, which swap the 0.42 um and 0.48 um pitches of the horizontal and vertical layers against the LEF. We keep our own tracks (0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the sites' grid) and the layer adjustment of 0.3 on the other layers, as the sign-off tool's closing notes give them for this kit.

## Figures

| Figure | Run 2 | Run 3 | Run 4 | Runs 5 and 6 | Run 7 |
|---|---|---|---|---|---|
| `setup_slack_slow_ns` | 0.408 | 0.737 | 0.605 | 0.500 | 0.511 |
| `hold_slack_slow_ns` | 0.345 | 0.347 | 0.331 | 0.327 | 0.333 |
| `setup_slack_fast_ns` | 1.674 | 1.696 | 1.689 | 1.699 | 1.692 |
| `hold_slack_fast_ns` | 0.114 | 0.116 | 0.107 | 0.105 | 0.107 |
| `route_violations` | 0 | 0 | 0 | 0 | 0 |
| `antenna_violations` | 0 | 0 | 0 | 0 | 0 |
| `synth_cells` | 12,362 | 11,655 | 11,655 | 11,655 | 11,655 |
| `synth_flip_flops` | 1202 | 1133 | 1133 | 1133 | 1133 |

The CLK200 group (the gearbox) kept at least 1.24 ns of setup slack at the slow corner with ABC at the core period.

Run 7 spent its 361 s as follows: synthesis 13 s, floorplan and placement 20 s, clock tree and repair 24 s, global routing with its repair 53 s, detailed routing 197 s, fill and the flow's final report 25 s, our timing at both corners 15 s, and about 15 s between the steps. The flow's final report extracts the design and analyses the supply drop once more before our own timing does, so about 23 s could still be saved by timing the filled design directly.

With the calibration, scan and review repairs merged, the same settings took 336 s on three threads with nothing else running (RTL of commit 6b2ec95, 10,470 cells and 1,192 flip-flops, setup slack 0.792 ns at the slow corner). In the clean-clone CI run of that commit the flow took 672 s, because sign-off starts it while the lane benches still run, with 13 to 14 processes on the eight cores.

The lock detector's balance test was then written as plain arithmetic (the magnitude of the early-late difference against a quarter of the total) instead of a folded comparison. On that RTL the flow gave 10,511 cells and 1,192 flip-flops with every flow row met (setup slack 0.629 ns at the slow corner), in 476 s on three threads beside a run of the logic bench, which passed its 79 cases with output identical to the run before.
