# Register reads: PRBS counts, FREQUENCY and the lock window

## Torn PRBS word count

PRBS_WORDS_LOW and PRBS_WORDS_HIGH were read live, so a pair read while the low word carried was off by 2^32 words (design review, row C5). The `registers` case deposits 2^32 - k in the word counter, for k from 1 to 8, and reads the pair and PRBS_ERRORS while the checker counts in loopback. On the RTL before the fix, 3 of the 8 pairs were torn. A read of PRBS_WORDS_LOW now copies bits 43:32 and the error count, and PRBS_WORDS_HIGH and PRBS_ERRORS return the copies, so the three reads belong to one cycle. The case sees no torn pair.

## Lock window

Windows above 2^9 words were accepted, although two windows of 2^15 words outlast ACQUIRE's largest time-out, and from 2^10 words a one-UI slip no longer unbalances a window (design review, row C7). A write of LOCK_CONFIG with a window above 9 now raises `reg_error` and changes nothing. The `registers` case writes 15 and 10 (both refused now, both taken on the RTL before the fix) and 9 (taken), and the case `lock_window_largest_200ppm` reaches SERVICE at 2^9 words and +200 ppm.

## FREQUENCY

The register already read sign-extended, so only its table entry was missing (design review, row C9). The cases `frequency_200ppm` and `frequency_minus_200ppm` read it 32 times in SERVICE. In the bench's sign convention +200 ppm reads -8392.8 on average against -8388.6 expected, and -200 ppm reads +8392.0.
