# Divider bench on stand-ins: time step too small

## What we saw

Once the spare `demux5` that measures the flip-flop's hold need was added to `bench/demux.sp`, every stand-in run of that deck (then in the tests of the bench decks) stopped with "Timestep too small ... trouble with node vsup#branch" somewhere between 0.7 and 7 ns. The measurement then found no clock edges and the tests failed. Two extra inverters on the bench supply were enough to cause it, and the retimer deck with the same additions ran.

## Cause

We did not find the exact cause. The stand-in flip-flops switch ideal switches into 10 fF through 1 ohm next to real inverters on the same supply, and the failure moved with every small change of the circuit. A larger switch resistance or hysteresis, Gear integration, looser tolerances and a larger gmin did not help.

## Fix

The divider bench now runs `tran 10p 30n`, so the largest step is 10 ps instead of 20 ps. Every stand-in test of the deck runs with it, and the finer step also places the crossings of the hold figures more closely. On the real cells the run at tt_1v20_27c takes 103 s instead of 73 s, and the word delays moved by less than 1 ps.

## Later

The stand-in tests of the deck now live in `model/tests/test_demux_deck.py`, and they pass at a 20 ps limit, so the deck went back to `tran 20p 30n` to save CPU (`doc/notes/retimer-demux-time.md`, commit 202cffc). The word delays moved by up to 1.4 ps and the hold margin into the lane's load by 1.7 ps at tt.
