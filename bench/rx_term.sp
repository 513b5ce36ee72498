* rx_term: coupling time constant, CAL rejection and differential input impedance

vdd vdd 0 {vdd}

* in service: CAL low
iref_a vdd iref_a 50u
xbias_a iref_a vbn_a vcm_a vdd 0 bias
xdut_a rxp_a rxn_a inp_a inn_a vcm_a cal_a vdd 0 rx_term
xctle_a inp_a inn_a outp_a outn_a vbn_a vdd 0 ctle
vcal_a cal_in_a 0 0
xcal_a cal_in_a cal_a vdd 0 control_bit
* each output: two sampler pairs, clocks held low, and 20 fF of wire
xhalf0_a outp_a outn_a 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d0_a d0b_a e0_a e0b_a vdd 0 sampler_pair
xhalf1_a outp_a outn_a 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d1_a d1b_a e1_a e1b_a vdd 0 sampler_pair
xwire_p_a outp_a 0 cparasitic c=20f
xwire_n_a outn_a 0 cparasitic c=20f
vsrc_pa src_pa 0 dc {vdd/2} ac 0.5
vsrc_na src_na 0 dc {vdd/2} ac -0.5
rsrc_pa src_pa rxp_a 50
rsrc_na src_na rxn_a 50
cpad_pa rxp_a 0 200f
cpad_na rxn_a 0 200f

* calibrating: CAL high, same source
iref_b vdd iref_b 50u
xbias_b iref_b vbn_b vcm_b vdd 0 bias
xdut_b rxp_b rxn_b inp_b inn_b vcm_b cal_b vdd 0 rx_term
xctle_b inp_b inn_b outp_b outn_b vbn_b vdd 0 ctle
vcal_b cal_in_b 0 {vdd}
xcal_b cal_in_b cal_b vdd 0 control_bit
* each output: two sampler pairs, clocks held low, and 20 fF of wire
xhalf0_b outp_b outn_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d0_b d0b_b e0_b e0b_b vdd 0 sampler_pair
xhalf1_b outp_b outn_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d1_b d1b_b e1_b e1b_b vdd 0 sampler_pair
xwire_p_b outp_b 0 cparasitic c=20f
xwire_n_b outn_b 0 cparasitic c=20f
vsrc_pb src_pb 0 dc {vdd/2} ac 0.5
vsrc_nb src_nb 0 dc {vdd/2} ac -0.5
rsrc_pb src_pb rxp_b 50
rsrc_nb src_nb rxn_b 50
cpad_pb rxp_b 0 200f
cpad_nb rxn_b 0 200f

.control
set num_threads=1
ac dec 50 10e3 2e9

* coupling high-pass, gate over pad, referred to its 100 MHz value
let coupling = abs((v(inp_a) - v(inn_a))/(v(rxp_a) - v(rxn_a)))
meas ac coupling_100mhz find coupling at=100e6
let coupling_norm = coupling/coupling_100mhz
meas ac corner_hz when coupling_norm=0.7071 rise=1
let tau_ns = 1e9/(2*pi*corner_hz)
let coupling_loss_db = -db(coupling_100mhz)
print tau_ns coupling_loss_db

* far-end data at the CTLE gates, in service over calibrating
let service_db = db((v(inp_a) - v(inn_a))/(v(src_pa) - v(src_na)))
let calibrating_db = db((v(inp_b) - v(inn_b))/(v(src_pb) - v(src_nb)))
let rejection_db = service_db - calibrating_db
meas ac rejection_band_db min rejection_db from=1e6 to=1e9
meas ac rejection_1ghz_db find rejection_db at=1e9

* meas min leaves out the last point of its window, so 1 GHz is compared apart
let cal_rejection_db = rejection_band_db
if rejection_1ghz_db < cal_rejection_db
  let cal_rejection_db = rejection_1ghz_db
end
print cal_rejection_db

* differential input impedance at the pads, pad capacitance included
let zin = (v(rxp_a) - v(rxn_a))/(-i(vsrc_pa))
let zin_mag = abs(zin)
let return_loss = -db((zin - 100)/(zin + 100))
meas ac zin_1ghz_ohm find zin_mag at=1e9
meas ac return_loss_1ghz_db find return_loss at=1e9
meas ac return_loss_band_db min return_loss from=1e7 to=1e9
let return_loss_min_db = return_loss_band_db
if return_loss_1ghz_db < return_loss_min_db
  let return_loss_min_db = return_loss_1ghz_db
end
print return_loss_min_db

* CPU seconds of this run, for the run-time record
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
.end
