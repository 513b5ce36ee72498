# Edge votes at ss after the 7-bit sampler

## What we saw

With the 7-bit sampler pair, the logic's start-up on the model and the model's edge offset of 15, the lane at ss_1v14_105c carries PRBS7 with 0 errors, but its edge votes no longer bracket the model's lock. Two codes below the lock they are 11 early and 0 late, as before, and two codes above it they are 20 early and 0 late, where they should turn late (`signoff sim signoff/kudra.toml lane --corner ss_1v14_105c`, schematic, edge code 5, data code 54). At tt and ff the bracket holds (tt 11/0 and 0/20, ff 11/0 and 0/20). The lane before this change held it at ss too.

The transistor waveform agrees with the model: the rising crossings at the sampler pins lie 4 to 30 ps after the model's edge instant at the lock code, and the data clock lies within 0.1 ps of the model's. At the upper code the model's edge instant is 6 to 35 ps after every rising crossing, yet the edge comparators read the old bit. Their effective sampling instant in the lane is therefore at least about 35 ps later than the 54 ps aperture that the aperture deck gives at ss.

## What was tried

- The pair without the kickback neutralization (the cell before that change) gives the same split at ss (20 early, 0 late above the lock), so the neutralizing devices are not the cause.
- The aperture deck drives the sampler at a common mode of 0.85 V, while the CTLE's output sits at 0.761 V at ss (`ctle` bench). Run on its own at ss with 0.76 V, the deck gives 66.6 ps for the edge comparator instead of 53.9 ps, and 77.4 ps at 0.70 V. That moves the model's edge instant in the right direction, by about 13 ps, which is not enough on its own.

## State

The row `lane_vote_bracket` stands in `signoff/pending` for ss_1v14_105c. Until the edge comparator's effective instant in the lane is explained, the model's lock point at ss, and so its sampling margin there, carries an error of at least two codes (0.06 UI) that the `model` bench does not show. The next steps are an aperture deck driven at the CTLE's common mode of the corner with a ramp of the lane's slope, and a look at the kick that the data comparator of the same half, which has just decided the bit before every rising crossing, leaves on the inputs at the edge comparator's instant.

## Outcome with the drawn pair

With the extracted samplers, the aperture deck that finds each comparator's own threshold first, and the wider integrating-node precharge, the bracket holds at every corner in the clean-clone CI run of the drawn pair: 11 early and 0 late two codes below the model's lock, and 0 early and 20 late two codes above it, at tt, ss and ff alike (13 early and 26 late over the whole run, lock code included). The row `lane_vote_bracket` is met at ss and has left the pending list. Which of the three changes moved the ss votes was not separated.
