* ctle: low-frequency gain, peaking, output common mode and supply current

* supplies, the CTLE on its own source
vdd vdd 0 {vdd}
vctle vdd_ctle 0 {vdd}
iref vdd iref 50u

* front end as in the slice
xbias iref vbn vcm vdd 0 bias
xterm rxp rxn inp inn vcm cal vdd 0 rx_term
xdut inp inn outp outn vbn vdd_ctle 0 ctle
vcal cal_in 0 0
xcal cal_in cal vdd 0 control_bit

* each output: two sampler pairs, clocks held low, and 20 fF of wire
xhalf0 outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d0 d0b e0 e0b vdd 0 sampler_pair
xhalf1 outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d1 d1b e1 e1b vdd 0 sampler_pair
xwire_p outp 0 cparasitic c=20f
xwire_n outn 0 cparasitic c=20f

* balanced source behind 50 ohm legs, pad capacitance in the package
vsrc_p src_p 0 dc {vdd/2} ac 0.5
vsrc_n src_n 0 dc {vdd/2} ac -0.5
rsrc_p src_p rxp 50
rsrc_n src_n rxn 50
cpad_p rxp 0 200f
cpad_n rxn 0 200f

.control
set num_threads=1
op
let out_cm_v = (v(outp) + v(outn))/2
let supply_ma = -i(vctle)*1000
let tail_vds_v = v(xdut.sp)
let tail_vdsat_v = @n.xdut.xm3.nsg13_lv_nmos[vdss]
let pair_vds_v = v(outn) - v(xdut.sp)
let pair_vdsat_v = @n.xdut.xm1.nsg13_lv_nmos[vdss]
let tail_headroom_v = tail_vds_v - tail_vdsat_v
let pair_headroom_v = pair_vds_v - pair_vdsat_v
print out_cm_v supply_ma
print tail_vds_v tail_vdsat_v tail_headroom_v
print pair_vds_v pair_vdsat_v pair_headroom_v

ac dec 50 1e6 20e9
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac dc_gain_db find gain_db at=1e6
meas ac gain_1ghz_db find gain_db at=1e9
meas ac peak_gain_db max gain_db from=1e6 to=20e9
meas ac peak_freq_hz when gain_db=peak_gain_db-1e-4 rise=1
let peak_freq_ghz = peak_freq_hz/1e9
let boost_1ghz_db = gain_1ghz_db - dc_gain_db
print peak_freq_ghz boost_1ghz_db

* CPU seconds of this run, for the run-time record
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
.end
