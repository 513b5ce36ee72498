# Retimer and demultiplexer benches: failures that read as passes

`bench/retimer.sp` and `bench/demux.sp` count their own failures (a crossing that was not found, too few words with LOAD high, no word bit that changed) and print the count as `measure_failures`. No row judges that figure, and neither deck acted on it. A divider whose LOAD never rises then gives, on stand-in cells at tt_1v20_27c:

| bench | figures printed | exit |
|---|---|---|
| retimer | `retimer_errors = 0`, `bits_checked = 0`, `measure_failures = 1` | 0 |
| demux | `demux_word_errors = 0`, `demux_bits_checked = 0`, `word_delay_min_ns = 100`, `measure_failures = 2` | 0 |

So `retimer_errors` and `demux_word_errors` met their limit of 0, and `word_delay_min_ns` met its minimum of 1.5 ns, with nothing checked. In the demux bench `load_ok` still failed, but the retimer bench has no other row that would catch it.

Both decks now end with a check that quits with exit code 1 when `failures` is above zero, after all figures are printed, so the log still shows what was measured. The real cells gave `measure_failures = 0` in both benches at tt_1v20_27c, ss_1v14_105c and ff_1v26_m5c (schematic), so the check does not change a good run. `test_retimer_fails_when_no_word_is_loaded` and `test_demux_fails_when_no_word_is_loaded` in `model/tests/test_bench_decks.py` fail on the committed decks and pass now.
