# Edge vote bracket and the model's crossing time

The lane first stepped the edge code from one code below the model's lock to one above. At ss_1v14_105c the votes at the upper code came out 7 early to 5 late, so the bracket failed although the lane had no bit error (`signoff sim signoff/kudra.toml lane`, schematic). Two things were behind it.

The model's crossings were 7.6 ps earlier than the transistor's at tt. The front-end AC run that feeds the model held every sampler clock low, and a precharging StrongARM hardly loads its input, while in the lane two of the four samplers are always evaluating, with the whole gate capacitance of their input pairs on the CTLE output. With one data and one edge sampler held in evaluation in `bench/frontend_ac.sp` the error fell to 4.1 to 4.4 ps at all three corners (`crossing_error_ps` in the lane report). Holding all four in evaluation gave 0.7 ps at tt, but it does not describe the lane, so we kept the two-sampler state and print the residual.

The rising crossings at ss also spread over about 30 ps, in two clusters that depend on the bits before each transition. One code (15.6 ps) either side of the lock lands inside that spread, and the 12 to 15 votes of each half then depend on which patterns fall in it. The bench now steps two codes (31 ps) either side, with the PRBS lengthened from 150 to 170 bits so each code gets enough rising transitions. In the clean-clone sign-off run the votes were 11 early and 0 late at the lower code and 0 early and 20 late at the upper one, at every corner.
