* sampler_pair aperture and clock-to-output delay at the front end's operating point
* Every step is centred on the comparator's own untrimmed threshold, found first, so that the
* 1 mV case is 1 mV beyond the threshold of a drawn pair too. The threshold searches run at a
* 10 ps step cap, which holds a threshold to about 10 uV, and the timing searches at 5 ps.

vdd vdd 0 {vdd}
iref vdd iref 50u

* Clocks through pi's own sampler clock drivers and wire loads, each driver fed from a 50 ohm
* source, with the low time at the pair's pins trimmed to precharge_ps as in the sampler bench
vprecharge precharge 0 {precharge_ps * 1e-12}
vckd ckd_s 0 pulse(0 {vdd} 0.48n 30p 30p {(970 - precharge_ps) * 1e-12} 1n)
vcke cke_s 0 pulse(0 {vdd} 0.73n 30p 30p {(970 - precharge_ps) * 1e-12} 1n)
rckd ckd_s ckd_r 50
rcke cke_s cke_r 50
xckd ckd_r dck vdd 0 sck_driver
xcke cke_r eck vdd 0 sck_driver
xwdck dck 0 cparasitic c=10f
xweck eck 0 cparasitic c=10f

* front end as in the slice, with CAL asserted as in the sampler bench
xbias iref vbn vcm vdd 0 bias
xterm rxp rxn ctlep ctlen vcm cal vdd 0 rx_term
xctle ctlep ctlen inp inn vbn vdd 0 ctle
xwctlep ctlep 0 cparasitic c=5f
xwctlen ctlen 0 cparasitic c=5f
xwinp inp 0 cparasitic c=20f
xwinn inn 0 cparasitic c=20f
vcalset calset 0 {vdd}
xcal calset cal vdd 0 control_bit

* far end at rest behind its 50 ohm legs, with the package's pad capacitance
vfar far 0 {vdd/2}
rfarp far rxp 50
rfarn far rxn 50
cpadp rxp 0 200f
cpadn rxn 0 200f

* The test input is a differential current step into the CTLE outputs, moved by alter, for the
* reasons given in the sampler bench. The step reaches the pins through the CTLE's own output
* pole, and the instant is taken where the pins' differential crosses the threshold.
iinj inn inp pulse(0 0 1.2n 30p 30p 5n 10n)

* trims at code 0, each line through the logic's bit driver
vtrim trimset 0 dc 0
xtd6 trimset td6 vdd 0 control_bit
xtd5 trimset td5 vdd 0 control_bit
xtd4 trimset td4 vdd 0 control_bit
xtd3 trimset td3 vdd 0 control_bit
xtd2 trimset td2 vdd 0 control_bit
xtd1 trimset td1 vdd 0 control_bit
xtd0 trimset td0 vdd 0 control_bit
xte6 trimset te6 vdd 0 control_bit
xte5 trimset te5 vdd 0 control_bit
xte4 trimset te4 vdd 0 control_bit
xte3 trimset te3 vdd 0 control_bit
xte2 trimset te2 vdd 0 control_bit
xte1 trimset te1 vdd 0 control_bit
xte0 trimset te0 vdd 0 control_bit

* measured pair and the second pair's gate load
xdut inp inn dck eck td6 td5 td4 td3 td2 td1 td0 te6 te5 te4 te3 te2 te1 te0 d db e eb vdd 0 sampler_pair
xpair1p inp 0 cparasitic c=25f
xpair1n inn 0 cparasitic c=25f

* retimer inputs as loads
xld_dp dl d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xld_dn dl d 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xld_ep el e vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xld_en el e 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.control
set num_threads=1

let vsup = 0
let half = 0
let tclock = vector(2)
let lo = 0
let hi = 0
let mid = 0
let step = 0
let slot = 0
let found = 0
let last = 0
let report = 0
let failed = 0
let aperture = vector(2)
let delay = vector(4)
let threshold = vector(2)
let change = vector(2)
let first = 0
let low = 0
let high = 0
let current = 0
let current_low = 0
let current_high = 0
let pins = 0
let pins_lo = 0
let pins_hi = 0
let ctle_offset = 0
let input_cm = 0
let transimpedance = 0
let forced = 0
let pin_p = 0
let pin_n = 0
let target = 0
let round = 0
let start = vector(2) * 0
let width = vector(2) * 0
let low_time = vector(2) * 0
let step_time = 0

let vsup = @vdd[dc]
let half = vsup / 2

* CTLE output at rest, and the differential that a known test current gives at the pins
op
let ctle_offset = v(inp) - v(inn)
let input_cm = (v(inp) + v(inn)) / 2
destroy all
let current = 200e-6
alter @iinj[pulse] = [ $&current $&current 0 30p 30p 5n 10n ]
op
let transimpedance = (v(inp) - v(inn) - ctle_offset) / current
destroy all
if transimpedance lt 50
  let report = transimpedance
  echo "sampler_aperture: 200 uA into the CTLE outputs moves the pins by $&report ohm only"
  quit 1
end

* Clock low time at the pair's pins, from the first fall to the second rise: two runs trim each
* source's high time, and the third must hold it within 2 ps. The second rise of each clock is
* where every decision below is taken.
let current = 0
alter @iinj[pulse] = [ $&current $&current 0 30p 30p 5n 10n ]
let target = @vprecharge[dc]
let shape = @vckd[pulse]
let start[0] = shape[2]
let width[0] = shape[5]
let shape = @vcke[pulse]
let start[1] = shape[2]
let width[1] = shape[5]
let round = 0
while round lt 3
  tran 5p 2.6n
  let data_fall = -1
  let data_rise = -1
  let edge_fall = -1
  let edge_rise = -1
  meas tran data_fall when v(dck)=$&half fall=1
  meas tran data_rise when v(dck)=$&half rise=2
  meas tran edge_fall when v(eck)=$&half fall=1
  meas tran edge_rise when v(eck)=$&half rise=2
  if data_fall lt 0 or data_rise lt data_fall or edge_fall lt 0 or edge_rise lt edge_fall
    echo "sampler_aperture: a sampler clock has no low phase in its first two cycles"
    quit 1
  end
  let low_time[0] = data_rise - data_fall
  let low_time[1] = edge_rise - edge_fall
  let tclock[0] = data_rise
  let tclock[1] = edge_rise
  destroy all
  if round lt 2
    let width = width + low_time - target
    let mid = start[0]
    let step = width[0]
    alter vckd pulse = [ 0 $&vsup $&mid 30p 30p $&step 1n ]
    let mid = start[1]
    let step = width[1]
    alter vcke pulse = [ 0 $&vsup $&mid 30p 30p $&step 1n ]
  end
  let round = round + 1
end
let report = (low_time[0] - target) * 1e12
echo "precharge_error_data_ps = $&report"
let report = (low_time[1] - target) * 1e12
echo "precharge_error_edge_ps = $&report"
if abs(low_time[0] - target) gt 2e-12 or abs(low_time[1] - target) gt 2e-12
  let report = target * 1e12
  echo "sampler_aperture: the clock low time at the pair's pins is off precharge_ps = $&report ps by more than 2 ps"
  quit 1
end

* Untrimmed thresholds, data then edge: bisection over +-32 mV, each decision the second of its
* run after a first one forced to 0 by an input 10 mV below the span. The input steps to the
* level under test after the edge comparator's first decision, and each threshold is the pins'
* differential 5 ps before the clock, read back from the two runs that bracket it.
let first = (-32e-3 - 10e-3) / transimpedance
let step_time = tclock[1] - 700e-12
while slot lt 2
  let lo = -32e-3
  let hi = 32e-3
  let pins_lo = lo
  let pins_hi = hi
  let step = 0
  while step lt 8
    let mid = (lo + hi) / 2
    let current = mid / transimpedance
    alter @iinj[pulse] = [ $&first $&current $&step_time 30p 30p 5n 10n ]
    tran 10p 2.6n
    let last = length(v(d)) - 1
    let found = v(d)[last] gt half
    if slot = 1
      let found = v(e)[last] gt half
    end
    let high = tclock[slot] - 255e-12
    let forced = -1
    meas tran forced find v(d) at=$&high
    if slot = 1
      meas tran forced find v(e) at=$&high
    end
    if forced gt half or forced lt -0.5
      echo "sampler_aperture: the input 10 mV below the threshold search did not set the latch to 0"
      let failed = 1
    end
    let high = tclock[slot] - 5e-12
    let pin_p = 0
    let pin_n = 0
    meas tran pin_p find v(inp) at=$&high
    meas tran pin_n find v(inn) at=$&high
    let pins = pin_p - pin_n - ctle_offset
    destroy all
    if found = 1
      let hi = mid
      let pins_hi = pins
    else
      let lo = mid
      let pins_lo = pins
    end
    let step = step + 1
  end
  if hi gt 31e-3 or lo lt -31e-3
    let failed = 1
  end
  let threshold[slot] = (pins_lo + pins_hi) / 2
  let slot = slot + 1
end

* aperture: bisection on the time of a 20 mV step about the threshold, data then edge
let slot = 0
while slot lt 2
  let current_low = (threshold[slot] - 10e-3) / transimpedance
  let current_high = (threshold[slot] + 10e-3) / transimpedance
  let lo = tclock[slot] - 200e-12
  let hi = tclock[slot] + 200e-12
  let step = 0
  while step lt 10
    let mid = (lo + hi) / 2
    alter @iinj[pulse] = [ $&current_low $&current_high $&mid 30p 30p 5n 10n ]
    tran 5p 2.6n
    let last = length(v(d)) - 1
    let found = v(d)[last] gt half
    if slot = 1
      let found = v(e)[last] gt half
    end
    destroy all
    if found = 1
      let lo = mid
    else
      let hi = mid
    end
    let step = step + 1
  end
  if hi gt tclock[slot] + 190e-12
    let failed = 1
  end
  if lo lt tclock[slot] - 190e-12
    let failed = 1
  end

  * the instant is where the step crosses the threshold at the sampler pins
  let mid = (lo + hi) / 2
  alter @iinj[pulse] = [ $&current_low $&current_high $&mid 30p 30p 5n 10n ]
  tran 1p 2.6n
  let vdiff = v(inp) - v(inn) - ctle_offset - threshold[slot]
  let tstep = -1
  meas tran tstep when vdiff=0 rise=1
  if tstep lt 0
    let failed = 1
  end
  let aperture[slot] = (tstep - tclock[slot]) * 1e12
  destroy all
  let slot = slot + 1
end

* Thresholds of a change of the data decision, D rising after a 0 and falling after a 1: the
* cycle before the step decides the other way with 10 mV, and the level after the step is halved
* over 12 mV about the threshold. At the slow corner's common mode the comparator keeps about
* 0.75 mV of its last decision, so 1 mV beyond the threshold from the operating point never
* changed it.
let slot = 0
while slot lt 2
  let first = threshold[0] - 10e-3
  if slot = 1
    let first = threshold[0] + 10e-3
  end
  let current_low = first / transimpedance
  let lo = threshold[0] - 6e-3
  let hi = threshold[0] + 6e-3
  let step = 0
  while step lt 8
    let mid = (lo + hi) / 2
    let current_high = mid / transimpedance
    alter @iinj[pulse] = [ $&current_low $&current_high 1.2n 30p 30p 5n 10n ]
    tran 10p 2.6n
    let last = length(v(d)) - 1
    let found = v(d)[last] gt half
    destroy all
    if found = 1
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  if hi gt threshold[0] + 5.9e-3 or lo lt threshold[0] - 5.9e-3
    let failed = 1
  end
  let change[slot] = (lo + hi) / 2
  let slot = slot + 1
end

* clock to output: 10 mV beyond the data threshold and 1 mV beyond the threshold of the change,
* D rising and falling, each after a cycle that decided the other way with 10 mV
let slot = 0
while slot lt 4
  let low = threshold[0] - 10e-3
  let high = threshold[0] + 10e-3
  if slot = 2
    let high = change[0] + 1e-3
  end
  if slot = 3
    let low = change[1] - 1e-3
  end
  let current_low = low / transimpedance
  let current_high = high / transimpedance
  if slot = 0 or slot = 2
    alter @iinj[pulse] = [ $&current_low $&current_high 1.2n 30p 30p 5n 10n ]
  else
    alter @iinj[pulse] = [ $&current_high $&current_low 1.2n 30p 30p 5n 10n ]
  end
  tran 1p 2.6n
  let tq = -1
  meas tran tq when v(d)=$&half cross=1 from=1.5n
  if tq lt 0
    let failed = 1
  end
  let delay[slot] = (tq - tclock[0]) * 1e12
  destroy all
  let slot = slot + 1
end

if failed = 1
  echo "sampler_aperture: a crossing or the step search failed"
  quit 1
end

let report = aperture[0]
echo "aperture_ps = $&report"
let report = aperture[1]
echo "aperture_edge_ps = $&report"
let report = max(delay[0], delay[1])
echo "clk_to_q_ps = $&report"
let report = delay[0]
echo "clk_to_q_rise_ps = $&report"
let report = delay[1]
echo "clk_to_q_fall_ps = $&report"
let report = max(delay[2], delay[3])
echo "clk_to_q_1mv_ps = $&report"
let report = threshold[0] * 1000
echo "threshold_data_mv = $&report"
let report = threshold[1] * 1000
echo "threshold_edge_mv = $&report"
let report = change[0] * 1000
echo "threshold_rise_mv = $&report"
let report = change[1] * 1000
echo "threshold_fall_mv = $&report"
let report = (change[0] - change[1]) * 1000
echo "hysteresis_mv = $&report"
let report = ctle_offset * 1000
echo "ctle_offset_mv = $&report"
let report = input_cm
echo "input_cm_v = $&report"
let report = transimpedance
echo "transimpedance_ohm = $&report"
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
.end
