# Measurement test inputs

`ramp.txt` is generated: ngspice writes it from `ramp.cir` in this folder (`ngspice -b ramp.cir`), and `test_measure.py` runs that again and compares. The other files are copies of it with one fault written into each, for the tests that must fail: a ragged row, an unparsable number, a duplicate name, no header, a header with no rows, a NaN, and two plots in one file.
