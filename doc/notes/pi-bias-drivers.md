# Interpolator bench on the slice's bias and the logic's drivers

## Bench

The `pi` bench now takes VBN from the slice's `bias` cell, fed by a 50 uA IREF source, which is how the
chip's bias reference reaches the slice. The CTLE sits on the same VBN and `rx_term` on VCM, as in the
lane, so the mirror and its filter carry their real load. CAL is asserted and the far end idles at
mid-rail behind its 50 ohm legs and the 200 fF pads, so the CTLE holds both sampler inputs at its own
output level (0.761 V at ss_1v14_105c, where the bench used to apply 0.855 and 0.845 V). Every
interpolator control pin, the 28 sampler trim pins and CAL are driven through `control_bit`, with the
code schedule as a PWL on each register node. The slew limiter's order of moves is unchanged.

## What we saw

The first runs of this bench, still with the 15 ns wait of the old one, gave a wrap error (code 0 after
the full turn against code 0 at the start) of 6.0 ps at ss_1v14_105c, 6.3 ps at tt_1v20_27c and 6.8 ps
at ff_1v26_m5c. The delays also jumped by about 5 ps where two chunks of the sweep are joined. A deck of
120 ns at ss_1v14_105c that wrote VBN showed it 9 mV above its operating point a few nanoseconds after
the clocks started, coming back with a time constant of 28 ns.

## Cause

The bias cell filters VBN through 5 k and 0.6 pF, and the gates of the CTLE and interpolator tails add
to that capacitance. When the clocks start, the tails' drains leave their operating-point levels and
push charge into VBN, which then drains away through the filter. The old bench hung a diode straight on
VBN, so the same kick died out in about a nanosecond. The bench also started both complement clocks low,
so the operating point saw two differential clocks at zero and the kick was larger.

## Fix

The complement clocks now start high, so the operating point sees two valid differential clocks, and
the bench waits 100 ns before the first step. A fit to the 120 ns deck puts the remaining error of VBN
under 0.2 mV at that time. Every chunk of the sweep pays the same wait.

## Results

The sign-off runs of this bench (`signoff sim signoff/kudra.toml pi`, KUDRA_SPICE_JOBS=2, one point at
a time, schematic netlists with the extracted sampler pair) are set against the last clean-clone CI
run and against the bench as it was, run on this tree with the same netlist and headers. Figures that
moved by more than 10 % from the clean-clone run are marked. The clean-clone run's skews are rounded
to 0.1 ps here, and its own results table gives 0.275, 1.054 and 0.131 ps for the half skew.

| corner | figure | clean-clone CI run | bench as it was | this bench |
|---|---|---|---|---|
| tt_1v20_27c | codes | 64 | 64 | 64 |
| | inl_deg | 2.1 | 2.07 | 2.23 |
| | min_pulse_ps | 487 | 493.8 | 495.8 |
| | skew_data_edge_ps | 0.0 | -0.01 | -0.02 |
| | skew_half_ps | 0.3 | 0.23 | 0.22 (moved) |
| | sweep wall time (s) | 340 | 210 | 688 (moved) |
| ss_1v14_105c | codes | 64 | 64 | 64 |
| | inl_deg | 5.1 | 4.28 | 4.92 |
| | min_pulse_ps | 381 | 412.9 | 394.7 |
| | skew_data_edge_ps | 0.0 | 0.00 | -0.01 |
| | skew_half_ps | 1.1 | 0.87 | 0.91 (moved) |
| | sweep wall time (s) | 305 | 229 | 595 (moved) |
| ss_1v14_105c at -5 C | min_pulse_ps | 392.8 | 392.8 | 352.1 (moved) |
| | sweep wall time (s) | 330 | 243 | 619 (moved) |
| ff_1v26_m5c | codes | 64 | 64 | 64 |
| | inl_deg | 5.5 | 5.55 | 5.21 |
| | min_pulse_ps | 491 | 486.1 | 485.6 |
| | skew_data_edge_ps | 0.0 | 0.00 | -0.01 |
| | skew_half_ps | 0.1 | 0.17 | 0.13 (moved against the rounded 0.1, not against 0.131) |
| | sweep wall time (s) | 401 | 266 | 803 (moved) |

Every row still holds. The shortest pulse at ss and -5 C keeps only 2.1 ps above its 350 ps. The
data-to-edge skew stays within 0.03 ps of zero at every corner, where a share of change means nothing.

The clean-clone run predates the third attempt on the converter (the note "Logic clock duty cycle at the slow crossings"), so
its pulse and INL figures at ss are not this circuit's. The bench as it was gives this circuit's
figures. Against it, the INL at ss_1v14_105c rose by 15 %, the half skew at ff_1v26_m5c fell by 24 %
and the shortest pulse at ss and -5 C fell by 10.4 %. The figures that the bench prints and no row
holds moved as follows (bench as it was, then this bench).

| figure | tt_1v20_27c | ss_1v14_105c | ss_1v14_105c at -5 C | ff_1v26_m5c |
|---|---|---|---|---|
| dnl_deg | 1.82, 2.11 | 5.15, 4.67 | 5.58, 8.07 | 2.59, 2.33 |
| wrap_error_ps | 0.53, 1.93 | 1.84, 4.98 | 2.26, 9.66 | 0.06, 1.29 |
| skew_half_max_ps | 1.36, 1.67 | 7.17, 7.44 | 11.88, 15.41 | 1.67, 1.59 |
| skew_data_edge_max_ps | 2.13, 2.09 | 3.94, 5.92 | 6.13, 11.98 | 3.12, 2.21 |

The wall times of both benches were taken on the shared 8-core machine with other work running, so
they compare more closely with each other than with the CI run. Each chunk now simulates 192 to 204 ns
instead of 107 to 119 ns. Each nanosecond also costs about 1.7 times as much: in a 27 ns deck run side
by side with the old one, the 36 interpolator drivers added about 40 % and the 28 trim drivers about
20 %, while the front end cost next to nothing. With one chunk at a time the sweep at ff_1v26_m5c did
not finish within the bench's 20 minutes in one run and took 1242 s in another, with the machine fully
loaded, so the bench now has 30. The 803 s at ff_1v26_m5c come from the point at -5 C of the same run,
which is the corner's own temperature and gave the same figures.

## Shortest pulse and the time of the code change

The first code after a quadrant crossing gives the shortest logic clock pulse, and that pulse depends on
where in the clock period the control lines switch. We ran the first crossing (steps 14 to 20 of the
schedule) at ss_1v14_105c and -5 C as short decks written by this bench, with every register edge moved
later by a fixed time, once with ideal PWL sources on the pins in place of the drivers, and once with
the interpolators on a bench diode while `bias` kept the CTLE.

| deck | shortest DLCK pulse (ps) | shortest ELCK pulse (ps) |
|---|---|---|
| this bench | 396.3 | 371.5 |
| register edges 250 ps later | 402.9 | 386.6 |
| register edges 500 ps later | 372.4 | 394.0 |
| register edges 750 ps later | 383.2 | 349.2 |
| ideal PWL on the pins | 360.3 | 384.3 |
| interpolators on a bench diode | 397.0 | 371.2 |

In this window the bias filter does not change the pulse, while the drivers' delay and the edge time
change it by up to 45 ps. The settled delay of the first code after the crossing moves with the edge
time too, by up to 23 ps on `DSCK`, and the polarity step by up to 7 ps. The bench as it was shows the
same large steps at each crossing, so the sensitivity is the interpolator's own. It is the likely source
of the larger DNL and wrap error, which were not separated further. The row therefore holds one sample
of a figure that depends on the phase of the code change, and at one of the four phases tried it is
0.8 ps short. In the lane the logic's registers switch on the core clock, which `div5` derives from `DLCK`, so the
phase of the change follows the code. The bench still steps its registers on whole nanoseconds of the
bench clock, and sweeping or locking that phase to `DLCK` is left open.
