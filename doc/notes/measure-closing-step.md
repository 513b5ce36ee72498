# Closing step of the interpolator DNL

`phase_dnl(..., closed=True)` adds the step from the last code back to code 0, which the slew limiter takes when it wraps round. The first version took that step's error as the deviation of code 0 minus the deviation of the last code, less one more step. With 64 codes of 5.625 degrees an ideal interpolator then showed a closing DNL of -5.625 degrees instead of zero.

The step from code 63 to code 64 (code 0 one turn later) is ideal at exactly one step, so no step has to be taken off. We now wrap the difference of the two deviations into -180 to +180 degrees and use it as it is.

It was caught by `test_phase_dnl_of_one_wide_step` in `model/tests/test_measure.py`, which widens the step into code 10 by 3 degrees and expects -3 degrees on the closing step. The test suite was run with the model's Python environment (pytest, 0.4 s).
