# Spare-core test inputs

Written for the tests, each file one `/proc/loadavg` text. The runnable counts are 5, 3, 9 and 14, and `garbled.txt` and `none_runnable.txt` must be refused.
