* sampler_pair aperture and clock-to-output delay
* Every step is centred on the comparator's own untrimmed threshold, found first, so that the
* 1 mV case is 1 mV beyond the threshold of a drawn pair too.

vdd vdd 0 {vdd}

* clocks from CMOS drivers behind 50 ohm sources
vckd ckd_s 0 pulse(0 {vdd} 0.48n 30p 30p 470p 1n)
vcke cke_s 0 pulse(0 {vdd} 0.73n 30p 30p 470p 1n)
rckd ckd_s ckd_r 50
rcke cke_s cke_r 50
xckd1p ckd_m ckd_r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xckd1n ckd_m ckd_r 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xckd2p dck ckd_m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
xckd2n dck ckd_m 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xcke1p cke_m cke_r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xcke1n cke_m cke_r 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xcke2p eck cke_m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
xcke2n eck cke_m 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xwdck dck 0 cparasitic c=5f
xweck eck 0 cparasitic c=5f

* input: CTLE output resistance and wire, a differential step moved by alter
vcm cm 0 dc 0.85
vip inp_s cm pulse(-5m 5m 1.2n 30p 30p 5n 10n)
vin inn_s cm pulse(5m -5m 1.2n 30p 30p 5n 10n)
rsp inp_s inp 400
rsn inn_s inn 400
xwinp inp 0 cparasitic c=20f
xwinn inn 0 cparasitic c=20f

* measured pair and the second pair's gate load
xdut inp inn dck eck 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d db e eb vdd 0 sampler_pair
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
let amplitude = 0
let report = 0
let failed = 0
let aperture = vector(2)
let delay = vector(4)
let threshold = vector(2)
let centre = 0
let low = 0
let high = 0
let minus_low = 0
let minus_high = 0

let vsup = @vdd[dc]
let half = vsup / 2

* clock crossings of the second cycle, where every decision below is taken
tran 5p 2.6n
let tdck = -1
let teck = -1
meas tran tdck when v(dck)=$&half rise=2
meas tran teck when v(eck)=$&half rise=2
if tdck lt 0 or teck lt 0
  let failed = 1
end
let tclock[0] = tdck
let tclock[1] = teck
destroy all

* untrimmed thresholds: bisection on a steady input over +-32 mV, data then edge
while slot lt 2
  let lo = -32m
  let hi = 32m
  let step = 0
  while step lt 8
    let mid = (lo + hi) / 2
    let high = mid / 2
    let minus_high = -mid / 2
    alter @vip[pulse] = [ $&high $&high 0 30p 30p 5n 10n ]
    alter @vin[pulse] = [ $&minus_high $&minus_high 0 30p 30p 5n 10n ]
    tran 5p 2.6n
    let last = length(v(d)) - 1
    let found = v(d)[last] gt half
    if slot = 1
      let found = v(e)[last] gt half
    end
    destroy all
    if found = 1
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  if hi gt 31m or lo lt -31m
    let failed = 1
  end
  let threshold[slot] = (lo + hi) / 2
  let slot = slot + 1
end
* aperture: bisection on the time of a 10 mV step about the threshold, data then edge
let slot = 0
while slot lt 2
  let centre = threshold[slot] / 2
  let low = centre - 5m
  let high = centre + 5m
  let minus_low = -low
  let minus_high = -high
  let lo = tclock[slot] - 200p
  let hi = tclock[slot] + 200p
  let step = 0
  while step lt 10
    let mid = (lo + hi) / 2
    alter @vip[pulse] = [ $&low $&high $&mid 30p 30p 5n 10n ]
    alter @vin[pulse] = [ $&minus_low $&minus_high $&mid 30p 30p 5n 10n ]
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
  if hi gt tclock[slot] + 190p
    let failed = 1
  end
  if lo lt tclock[slot] - 190p
    let failed = 1
  end

  * the instant is where the step crosses the threshold at the sampler pins
  let mid = (lo + hi) / 2
  alter @vip[pulse] = [ $&low $&high $&mid 30p 30p 5n 10n ]
  alter @vin[pulse] = [ $&minus_low $&minus_high $&mid 30p 30p 5n 10n ]
  tran 1p 2.6n
  let vdiff = v(inp) - v(inn) - threshold[slot]
  let tstep = -1
  meas tran tstep when vdiff=0 rise=1
  if tstep lt 0
    let failed = 1
  end
  let aperture[slot] = (tstep - tclock[slot]) * 1e12
  destroy all
  let slot = slot + 1
end

* clock to output: 10 mV and 1 mV beyond the data threshold, D rising and falling
* The cycle before the step always decides the other way with 10 mV, because a first decision
* from the operating point with 1 mV can still be resolving at the step, and D then never crosses.
let slot = 0
let centre = threshold[0] / 2
while slot lt 4
  let amplitude = 5m
  if slot gt 1
    let amplitude = 0.5m
  end
  let low = centre - 5m
  let high = centre + amplitude
  if slot = 1 or slot = 3
    let low = centre - amplitude
    let high = centre + 5m
  end
  let minus_low = -low
  let minus_high = -high
  if slot = 0 or slot = 2
    alter @vip[pulse] = [ $&low $&high 1.2n 30p 30p 5n 10n ]
    alter @vin[pulse] = [ $&minus_low $&minus_high 1.2n 30p 30p 5n 10n ]
  else
    alter @vip[pulse] = [ $&high $&low 1.2n 30p 30p 5n 10n ]
    alter @vin[pulse] = [ $&minus_high $&minus_low 1.2n 30p 30p 5n 10n ]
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
.endc
.end
