# Dummy load of the edge interpolator's logic branch

The data interpolator's logic branch (`LCK`) drives the retimer, four `demux5` and `div5`, while the
edge interpolator's `LCK` drives only the retimer. A dummy on `ELCK` makes up the difference.

Our first estimate took about 6 fF per flip-flop clock pin (retimer 4 flops a phase, `demux5` 10,
`div5` about 4), which gives 288 fF on `DLCK` and a 264 fF dummy. The drawn cells buffer every clock
pin with one local inverter (0.5u NMOS, 1u PMOS), so each pin is only a few fF and `DLCK` carries
about 15 fF of pins plus wire. A 264 fF dummy would have loaded `ELCK` almost twenty times more than
`DLCK`.

The dummy in `kudra_clocks` is therefore the gates of five such inverters, the four `demux5` pins and
the `div5` pin. It must follow those cells if their clock inputs change.
