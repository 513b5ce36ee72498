* frontend_noise: output noise of the front end at the sampler inputs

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

* samplers and wire as in frontend_ac: one data and one edge sampler held in evaluation
xhalf0 outp outn vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d0 d0b e0 e0b vdd 0 sampler_pair
xhalf1 outp outn 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d1 d1b e1 e1b vdd 0 sampler_pair
xwire_p outp 0 cparasitic c=20f
xwire_n outn 0 cparasitic c=20f

* far end: the channel's two legs into the pads, the 50 ohm source legs behind them
vsrc_p src_p 0 dc 0.8 ac 0.5
vsrc_n src_n 0 dc 0.8 ac -0.5
rsrc_p src_p chp 50
rsrc_n src_n chn 50
xchannel chp chn rxp rxn 0 kudra_channel

* KLU gives wrong .noise results in this ngspice, so the sparse solver runs here.
.options sparse

.control
set num_threads=1

* ngspice takes a noise output node that is not in the circuit as ground, without an error,
* so both nodes are read at the operating point first
op
let outputs = 0
let outputs = 1 + 0 * (v(outp) + v(outn))
if outputs = 0
  echo "error: frontend_noise: no node outp or outn in the circuit"
  quit 1
end
destroy all

noise v(outp,outn) vsrc_p dec 40 1e4 20e9
setplot noise2
let noise_rms_mv = 1000 * onoise_total
print noise_rms_mv
.endc
.end
