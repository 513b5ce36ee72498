* frontend_ac: pad impedance and pad-to-CTLE response for the model

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias
xterm rxp rxn inp inn vcm cal vdd 0 rx_term
xctle inp inn outp outn vbn vdd 0 ctle
vcal cal_in 0 0
xcal cal_in cal vdd 0 control_bit

* package: pad and ESD at each pin
cpad_p rxp 0 200f
cpad_n rxn 0 200f

* each output: two sampler pairs and 20 fF of wire. Two of the four samplers are evaluating at any
* time in the lane, and an evaluating StrongARM loads its input with the whole gate capacitance of
* its pair, so one data and one edge sampler are held in evaluation here.
xhalf0 outp outn vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d0 d0b e0 e0b vdd 0 sampler_pair
xhalf1 outp outn 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d1 d1b e1 e1b vdd 0 sampler_pair
xwire_p outp 0 cparasitic c=20f
xwire_n outn 0 cparasitic c=20f

* balanced source behind 50 ohm legs, at the lane source's common mode
vsrc_p src_p 0 dc 0.8 ac 0.5
vsrc_n src_n 0 dc 0.8 ac -0.5
rsrc_p src_p rxp 50
rsrc_n src_n rxn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 50 1e4 20e9

let zin = (v(rxp) - v(rxn))/(-i(vsrc_p))
let h = (v(outp) - v(outn))/(v(rxp) - v(rxn))
let zin_re = real(zin)
let zin_im = imag(zin)
let h_re = real(h)
let h_im = imag(h)
wrdata frontend_ac.txt zin_re zin_im h_re h_im

* in-band gain at 10 MHz, ten times above the coupling corner
let h_db = db(h)
meas ac fe_dc_gain_db find h_db at=10e6
meas ac fe_gain_1ghz_db find h_db at=1e9
.endc
.end
