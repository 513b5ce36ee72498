# Retimer first capture without hold at the stated lag

The retimer takes each sampler output into a first capture of its own: a flip-flop on DLCK for D0 and on ELCK for E0, and a latch that closes on the rising edge of DLCKB for D1 and of ELCKB for E1. A decision made on a DSCK edge must be taken on the DLCK edge one cycle later, so it must not reach the flip-flop before the DLCK edge that follows its own DSCK edge. That is a same-edge transfer, and every picosecond of lag from DSCK to DLCK comes off its hold margin.

## Failure

The retimer bench now clocks the pairs through `sck_driver` and the retimer, demux5 and div5 through `lck_driver`, with each logic clock exactly `lag_ps` (160 ps) behind its sampler clock at the pins. On the retimer as it was, `signoff sim signoff/kudra.toml retimer --corner ff_1v26_m5c` (commit c6172cb, schematic with the extracted pair) gave:

| Stream | Earliest change after the capture pin (ps) | Hold need of the element (ps) | Margin (ps) |
|---|---|---|---|
| D0, flip-flop on DLCK | -96.4 | -54.3 | -42.1 |
| E0, flip-flop on ELCK | -46.6 | -54.3 | 7.7 |
| D1, latch on DLCKB | -38.1 | -44.4 | 6.3 |
| E1, latch on ELCKB | -37.8 | -44.4 | 6.6 |

Three retimed bits came out a cycle early (`retimer_errors` 3). The fastest decisions (the 200 mV part of the pattern) reach the sampler outputs about 105 ps after the DSCK pin at ff, while the capturing edge reaches the flip-flop 160 ps of lag plus the retimer's own clock buffer later. D0 is worst because `dlck_p` drives five flip-flops and comes later than the other clock phases. The benches before drove DSCK and DLCK from one node, so they never saw this.

## Fix

Two inverters with L = 0.3u (0.6u/0.3u PMOS, 0.3u/0.3u NMOS) now sit ahead of each first capture (`MP19` to `MP26`, `MN19` to `MN26` in `xschem/retimer.sch`, with the reason beside them). Into a `dff` D input they delay a 60 ps edge by 93 to 100 ps at ff_1v26_m5c, 117 to 127 ps at tt_1v20_27c and 162 to 172 ps at ss_1v14_105c, computed from a small deck of the chain alone. With L = 0.13u the pair gave only 45 ps at ff, and with L = 0.5u up to 342 ps at ss. The delay moves every sampler output past its capturing edge and takes the same amount off the setup of the first capture, which has several hundred ps to spare because the decision still has a whole cycle less its clock-to-output. The capture edges are unchanged, so every stream keeps its latency and EDGE[k] still lies between DATA[k] and DATA[k+1].

The bench measures the hold need of delay stage and element together on a spare retimer, whose D0 and D1 share one data line swept across one logic clock driver, and takes the setup at the element's own D behind the delay stage. The figures after the fix are in the note on the clock lag in the retimer and demux benches.
