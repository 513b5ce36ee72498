# Model test inputs

Synthetic inputs for the model tests, written for this project. None comes from a simulation. The front-end files other than `frontend_garbled.txt`, and `pi_synthetic.txt`, are generated files, written by `synthetic.py` in this folder (`python tests/cases/model/synthetic.py`). `frontend_garbled.txt` is `frontend_synthetic.txt` with one number made unreadable, and the other files were written as text.

| File | Content |
|---|---|
| `frontend_flat.txt` | front end with h = 1 and zin = 100 ohm from 1 kHz to 50 GHz, so the model must give the channel's own response |
| `frontend_synthetic.txt` | 100 ohm with 100 fF across it, and h made of a 140 ns coupling high-pass, a CTLE-like zero at 400 MHz with poles at 1.6 and 6 GHz, a gain of 0.6 and 40 ps of delay |
| `frontend_no_h_im.txt`, `frontend_garbled.txt`, `frontend_high_start.txt` | the synthetic front end without its `h_im` column, with one unreadable number, and starting at 10 MHz |
| `pi_synthetic.txt` | interpolator delays of 550 ps plus 15.625 ps a code with a 4 ps sine INL, the edge clocks 3 ps later and each complement 500 ps later |
| `pi_missing_code.txt`, `pi_garbled.txt` | the same without code 37, and with a row one field short |
| `channel_one_section.param` | one section of the lane channel, for the check worked from its formula |
| `channel_unparsed.param`, `channel_no_cdiel.param` | the same with an unreadable line, and without `ch_cdiel` |
