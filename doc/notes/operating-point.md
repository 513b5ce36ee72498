# Sampler, aperture and retimer decks at the CTLE's own output

The sampler, aperture and retimer decks held the pair's inputs at 0.85 V through 400 ohm. They now feed the pair from `rx_term` and `ctle` on `bias`, with `CAL` asserted through the logic's driver, so the pair sits at the CTLE's output level and sees its source impedance at each corner (0.761 V at ss and 0.930 V at ff in these runs). The trim bits come through `control_bit` as well, and the pair now carries the buffers of its trim lines (`doc/notes/sampler-trim-line-drive.md`).

Figures that moved by more than 10 % against the clean-clone CI run of the drawn pair, from `signoff sim` runs of this tree's decks one corner at a time (extracted pair, no mismatch unless said):

| Figure | Corner | Clean-clone run | Now | Run |
|---|---|---|---|---|
| Mean trim step, data / edge (mV) | tt | 4.41 / 4.49 | 3.86 (data, mean over the codes swept) | sampler deck sweep of codes, nominal |
| Mean trim step, data / edge (mV) | ff | 5.87 / 5.95 | 3.80 / 3.81 | `signoff sim signoff/kudra.toml sampler --corner ff_1v26_m5c`, no mismatch |
| Aperture after the data / edge clock (ps) | ff | 55.6 / 55.9 | 43.3 / 43.4 | `signoff sim signoff/sampler_pair.toml aperture --corner ff_1v26_m5c` |

The step at ff came down by a third. At 0.85 V the ff pair sat 80 mV below its real input level. At its own level the steps of the three corners close up, as the review's runs at each corner's common mode showed (4.50, 4.45 and 4.54 mV, before the trim-line buffers). The trim-line buffers take a little more off the heavy bits (3.86 against about 4.3 mV at tt with ideal bit sources). The retimer's hold margins at ss did not move (200.9 and 276.0 ps against 201 and 273 ps).

The offset after trim and the reach with 10 mismatch samples at every corner, and the aperture at tt and ss, are judged in the CI run of this tree. That run had not finished when this note was written, so those figures are not yet here.
