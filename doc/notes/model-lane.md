# Bench source and first-cut lane model

## Bench source

`kudra.stimulus` holds every constant of the lane's source and clocks, and the lane deck is written from it, so the transistor run and the model see exactly the same stimulus. Times are absolute.

| Item | Value |
|---|---|
| Unit interval | 500 ps |
| Data ramps | linear, 100 ps from 0 to 100 % (60 ps from 20 to 80 %), centred on each bit boundary |
| Amplitude | 400 mVppd open circuit behind 50 ohm legs, so 200 mVppd into a matched 100 ohm load |
| Common mode | 0.8 V, held on both legs through the operating point and up to 4 ns |
| Pattern | 40 bits of 1010 from 4 ns, then 170 bits of PRBS7 from 24 ns |
| PRBS7 | x^7 + x^6 + 1, Fibonacci form, seed 0x7F, so the pattern opens with 1111111000000100000110 |
| Clocks | CKI, CKQ, CKIB, CKQB at 1 GHz, 0 to `{vdd}`, 100 ps linear ramps, behind 50 ohm |
| Clock phase | CKI rises through 50 % at 1 ns + m x 1 ns, CKQ 250 ps later, CKIB 500 ps later, CKQB 750 ps later |

`data_pwl()` and `clock_pwl(name, level)` return the ngspice PWL text, `source_lines()` the source and resistor lines, `bit_boundaries()` and `clock_rising_times()` the crossing times. The 170 PRBS bits give one 127-bit period plus room for the latency through the samplers, retimer and demultiplexers, and enough rising transitions for the lane's edge votes at two edge codes.

## Lane model

The model forms the transfer from the open-circuit source to the sampler input. One 50 ohm source leg drives the channel leg into half the differential input impedance (half circuit), and the CTLE transfer follows. Both come from the front-end AC run at the corner, written with `set wr_singlescale` and `set wr_vecnames` as `frequency zin_re zin_im h_re h_im`, where `zin` is the differential impedance at the pads with the pad capacitance and `h` is (v(OUTP)-v(OUTN))/(v(RXP)-v(RXN)). The sweep must start at or below 1.9 MHz to resolve the coupling tail, must reach 10 GHz, and should have about 50 points a decade because the model interpolates magnitude and unwrapped phase between points.

The pulse response is computed on a 1 ps grid over 524 ns (about 1000 UI), with the source's trapezoid edge. The lane waveform is the superposition of pulse responses for the lane's exact bit list, and the periodic waveform of PRBS7 is summed exactly over the harmonics of its 63.5 ns period. In the PRBS part of the lane the two agree to within a few millivolts once the preamble's tail has decayed.

The sampling instant of sampler X at code c in 1 GHz cycle m is the CKI crossing m plus the clock delay of X at c from `pi_delays.txt` plus the sampler aperture delay. D0 uses `t_dsck`, D1 `t_dsckb`, E0 `t_esck` and E1 `t_esckb`, where the E samplers take the edge interpolator's own code. The delays file has one row a code, `code t_dsck t_dsckb t_esck t_esckb` in ps, with an optional header of those names and `#` comments. Delays are absolute (they may exceed one clock period), because the cycle in which a sampler decides depends on it.

We checked the source and the superposition against ngspice with a deck made from `source_lines()`: the lane source through `kudra_channel` and `kudra_package` into 100 ohm differential, 1 ps steps over the whole 99 ns stimulus, ideal bench elements only, so no corner applies. The model (front end of 100 ohm with 200 fF at each pin, h = 1) followed the ngspice pad voltage within 0.24 mV peak and 0.05 mV rms of a 93.6 mV peak, and the CKI and CKQ crossings landed on `clock_rising_times()` to within 1 fs. That run took 11 s of CPU, so the channel adds little to a lane run.

## Loop table

The table holds voltages, so the logic bench applies the offsets, trims, noise and `CAL` leak itself. One record a line, `#` lines are comments, and every record below must be there exactly once:

| Record | Content |
|---|---|
| `kudra_table 2` | format version, the first record |
| `corner NAME` | corner of the block runs |
| `lsb_mv D0 E0 D1 E1` | trim step in mV a code from `bench/sampler.sp` (a positive code raises the threshold) |
| `offset_mv D0 E0 D1 E1` | untrimmed threshold in mV from the same bench, without mismatch |
| `cal_leak R` | share of the far-end signal at the samplers while `CAL` is asserted, 10^(-cal_rejection_db/20) from the `rx_term` deck |
| `noise_mv S` | rms noise at the sampler input from `bench/frontend_noise.sp` |
| `prbs SAMPLER CODE V0 ... V126` | noise-free sampler input in units of 0.1 mV at code CODE in 1 GHz cycle m of the repeating PRBS7 |
| `alt SAMPLER CODE V` | the same for a balanced 1010 far end in steady state |

Cycle m counts from the CKI rise at 1 ns, and the pattern repeats every 127 cycles. A sampler decides 1 when v + n > offset + trim x lsb, with trim the signed value of its sign-magnitude code and n Gaussian noise of `noise_mv`. `python -m kudra.lane ... --table FILE` writes the table, and `kudra.table.read_table` reads it back and refuses a missing, repeated or garbled record. The first version, the noise-free decisions at zero threshold, is still written by `--decisions FILE`.

## Running it

```
PYTHONPATH=model .venv/bin/python -m kudra.lane --frontend frontend_ac.txt --pi pi_delays.txt \
    --aperture-ps 20 --decisions cdr_table.txt --wave lane_wave.txt
```

The command exits with 1 and a message on a missing or garbled input. `--wave` writes the predicted sampler-input waveform of the lane stimulus (`time v_sampler`) for comparison with the transistor run. From Python, `LaneModel.lane_waveform(times)`, `periodic_waveform(times)` and `sampling_instants(sampler, code, cycles)` give the same figures.

Until the transistor front end and interpolator runs exist, the tests use the synthetic inputs in `tests/cases/model`, which are described there. On the synthetic front end (a CTLE-like response with 40 ps of delay) the model gives a pulse peak of 70.9 mV at 571 ps after the bit's start. That figure is from the model with synthetic inputs, not from any circuit.
