# Coupling time constant at fast, hot and low supply

## What we saw

The crossed corners (`make crossed`, schematic) put the coupling time constant under its 100 ns minimum where the resistors are at their best case and the die is hot. With 90 kohm rhigh bias resistors (0.5u x 30.3u) the `rx_term` bench gave:

| run | MOS | res, cap | supply, temperature | tau_ns |
|---|---|---|---|---|
| ff_1v14_105c | ff | bcs | 1.14 V, 105 C | 76.7 |
| ss_1v14_105c_rcbcs | ss | bcs | 1.14 V, 105 C | 99.5 |
| ff_1v26_m5c (locked) | ff | bcs | 1.26 V, -5 C | 129.3 |
| ss_1v14_105c (locked) | ss | wcs | 1.14 V, 105 C | 196.4 |

## Cause

Two effects add up. The rhigh sheet resistance is 25 % below typical at bcs and falls by about 0.24 % per kelvin (196 ns at 105 C against 255 ns at -5 C at ss), so at 105 C a bcs resistor is near 55 kohm. At ff and 105 C the 250u CAL switch across INP and INN also leaks, although its gate is 80 mV above its source. From the two hot runs, its off conductance is worth about 180 kohm from each gate, which takes the constant from about 100 ns down to 77 ns. The locked corners never pair a hot die with bcs resistors, so they missed it.

## Fix

Attempt 1: the bias resistors are now 0.5u x 56u (about 166 kohm at tt). The CAL switch and the coupling capacitors are unchanged, because a longer or narrower switch costs rejection and a larger capacitor lowers it further at 1 GHz (rejection is the switch resistance against the coupling capacitor's impedance). The `rx_term` bench on the schematic now gives:

| run | tau_ns | cal_rejection_db | coupling_loss_db |
|---|---|---|---|
| tt_1v20_27c | 322.5 | 26.2 | 1.47 |
| ss_1v14_105c | 360.5 | 22.9 | 1.35 |
| ff_1v26_m5c | 238.2 | 29.7 | 1.62 |
| ss_1v14_m5c | 471.1 | 23.6 | 1.34 |
| ff_1v14_105c | 118.0 | 27.9 | 1.63 |
| ss_1v14_105c_rcbcs | 182.7 | 24.5 | 1.59 |
| ff_1v26_m5c_rcwcs | 470.8 | 28.2 | 1.38 |

Rejection and in-band loss do not move, because the resistors are far above the switch and capacitor impedances in band. The longer constant only lowers the PRBS7 baseline wander. The lane model's 524 ns window now holds about one constant at the slowest crossing. The tail it cuts off is part of the coupling high-pass's negative lobe, which is spread over hundreds of UI and cancels over a DC-balanced pattern.

The row `coupling_time_constant_hot_fast` holds the ff_1v14_105c case in sign-off (`at` on ff_1v26_m5c). The bcs passives with ss transistors can't be put in a row, because sign-off takes res and cap only from a corner.
