# Calibration switch size

The plan asked for CAL switches of a few ohms. In the kit's model a 100u lv PMOS at 0.9 V source-gate voltage measures 35 ohm at tt and 44 ohm at ss_1v14_105c, and an NMOS of the same width at 0.6 V gate-source voltage measures 59 ohm. With VCM 80 mV below VDD the NMOS is off, so only a PMOS switch is useful. A few ohms on each side would take about 700u of PMOS per switch, and its junction and overlap capacitance would load the CTLE input and, through the coupling capacitor, the pads.

We use one 250u PMOS across INP and INN, which acts on both sides at once, and two 10u PMOS ties that hold the common mode at VCM. Rejection is set by the switch resistance against the 1.5 pF coupling capacitor, so it is lowest at the top of the band (1 GHz). The same switch puts about 190 fF on each input, and the capacitive divider with the coupling capacitor costs 1.3 to 1.6 dB of signal. The CTLE gain was raised by about that much to keep the front end's in-band gain near 0 dB.

Figures from `bench/rx_term.sp` on the schematic:

| corner | cal_rejection_db | coupling_loss_db |
|---|---|---|
| tt_1v20_27c | 26.2 | 1.46 |
| ss_1v14_105c | 22.9 | 1.34 |
| ff_1v26_m5c | 29.7 | 1.62 |
