# Band edge in the rejection and return-loss minimum

`meas ac ... min ... from=1e6 to=1e9` in ngspice leaves out the sweep point at the end of its window. Both the CAL rejection and the return loss are lowest at 1 GHz, so the first version of `bench/rx_term.sp` reported the value at 957 MHz, which was 0.4 dB too kind to the design.

The bench now takes the band minimum and the value found at exactly 1 GHz, and prints the smaller. We checked it with a stand-in termination of ideal parts (100 kohm, 1 pF, a 10 ohm shunt under CAL), for which the expected 1 GHz rejection is 30.24 dB and the bench printed 30.24 dB. A capacitive shunt, whose rejection is lowest at 1 MHz instead, gave the band value, so the choice works in both orders. A stand-in whose coupling corner lies below the sweep makes the `corner_hz` measurement fail, and `tau_ns` is then not printed.
