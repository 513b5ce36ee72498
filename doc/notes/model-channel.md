# Channel ladder and bench package

The channel is the module's flex, trace and package between the limiting amplifier and our pads. We model each leg as an uncoupled 50 ohm RLGC ladder of 80 equal lumped sections. A section is a series R and L followed by a skin-effect branch (R in parallel with L), then a shunt C with a dielectric branch (R in series with C) to ground. The values live once in `spice/channel.param`. The SPICE ladder (`spice/channel.sp`) and the scikit-rf network (`kudra.channel`) both read that file, so the two cannot drift apart, and the Python side also counts the sections in the SPICE hierarchy against `ch_sections`.

| Parameter | Value | Meaning |
|---|---|---|
| `ch_sections` | 80 | sections a leg |
| `ch_r` | 85 mohm | series resistance (6.8 ohm a leg at DC) |
| `ch_l` | 155 pH | series inductance |
| `ch_rskin`, `ch_lskin` | 1.2 ohm, 190 pH | skin branch, corner near 1 GHz |
| `ch_c` | 86 fF | shunt capacitance |
| `ch_rdiel`, `ch_cdiel` | 3.5 kohm, 15 fF | dielectric branch, corner near 3 GHz |
| `pad_c` | 200 fF | pad and ESD at each pin (bench package, not part of the channel loss) |

A section is 5.9 ps long at low frequency, under a tenth of the 60 ps edge, and the whole leg is about 470 ps. The line impedance is about 52 ohm at 1 GHz, rising to 61 ohm at 100 MHz where the internal inductance of the skin branch and the series resistance matter.

## Loss

The differential insertion loss below is from the network, 100 ohm reference, pads excluded. Because the legs are uncoupled, it equals one leg's S21 at 50 ohm.

| Frequency | DC | 0.25 GHz | 0.5 GHz | 1 GHz | 2 GHz | 5 GHz | 10 GHz | 20 GHz |
|---|---|---|---|---|---|---|---|---|
| Loss (dB) | 0.57 | 1.06 | 2.15 | 5.05 | 9.25 | 13.2 | 14.5 | 15.2 |

The single skin branch saturates, so the loss flattens above about 5 GHz. We accept that because the source's 100 ps ramps and 500 ps bits leave little energy there, but note that edges through this channel are somewhat faster than through a real trace with the same loss at 1 GHz. `doc/plots/channel_loss.png` is drawn by `python -m kudra.channel plot --out doc/plots/channel_loss.png`.

## Agreement of ngspice and scikit-rf

`tclsh bench/channel_check.tcl` runs `bench/channel_check.sp` in ngspice: a 200 mV open-circuit differential pulse of one UI with 100 ps ramps, behind 50 ohm legs, into 50 ohm loads, and an AC run at 1 GHz. It then compares the pulse with the inverse FFT of the network's transfer for the same drive and load. The ladder is made of ideal R, L and C (a bench element, not part of the IP), so no corner bears on it. From that run:

| Figure | Value | Limit in the script |
|---|---|---|
| `pulse_peak_error_pct` | 0.021 | 3 |
| `pulse_rms_error_pct` | 0.017 | 3 |
| `channel_loss_db` (network) | 5.052 | at least 5.0 |
| `spice_loss_db` (ngspice AC) | 5.052 | within 0.05 dB of the network |

The rms error is taken over the span where the reference pulse exceeds 1 % of its peak, and both errors are in percent of that peak. The peak of the pulse at the loads is 83.4 mV.

## First values too short a line

The first try used 60 sections of 5 ps (300 ps a leg). To reach 5 dB at 1 GHz on so short a line, the skin branch needed more resistance than the line has reactance, which left only 37 pH of series inductance a section above the skin corner and an impedance of 41 to 61 ohm across the band. We lengthened the leg to 80 sections, which brings the series inductance back to 155 pH and keeps the impedance near 52 ohm at 1 GHz. The longer ladder adds about 640 linear nodes to the lane deck.
