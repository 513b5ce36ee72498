# Time of the Python tests

`make test` took 592 s on this machine at nice 10 beside two benches (`pytest -q model/tests --durations=15`, 414 tests). The ten slowest tests all run a bench deck of the retimer or the demultiplexer on stand-in cells:

| Test | Time, s |
|---|---|
| test_retimer_counts_a_stream_one_cycle_late | 42.4 |
| test_retimer_counts_swapped_d1_and_e1 | 38.4 |
| test_retimer_fails_without_a_demux_clock_pin | 36.5 |
| test_retimer_setup_picks_the_worst_node | 35.9 |
| test_retimer_passes_a_correct_retimer | 33.6 |
| test_retimer_hold_picks_the_worst_demux[xdme1-xdmd0] | 33.2 |
| test_retimer_hold_picks_the_worst_demux[xdmd0-xdme1] | 31.2 |
| test_retimer_counts_wrong_decisions_of_one_sampler | 27.6 |
| test_retimer_fails_when_no_word_is_loaded | 26.8 |
| test_demux_passes_a_correct_demultiplexer | 18.0 |

The next five are demultiplexer tests of 14 to 16 s each. Every one of them runs `bench/retimer.sp` or `bench/demux.sp` unchanged, once, with its own stand-in parameters, because the tests check the deck that sign-off runs. None of them simulates a longer transient or more points than that deck, and no two run the same simulation, so none was shortened.

The retimer deck is one 42 ns transient. With `rusage everything` it took 29 s, of which 21.5 s went into loading the devices, over 21288 accepted and 2109 rejected time points (about 2 ps apart on average). The time would come down only with cheaper stand-ins or a shorter deck, and either would change what the tests check against, so we left both as they are.

The tests no longer run whole decks. They take each deck's `.control` block and run it on a small circuit of known waveforms (see the note on each deck's .control block on a small circuit), and `taskset -c 0 make test` then took 70 to 76 s.
