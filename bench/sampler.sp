* sampler_pair offset, calibration and trim range
* One run is one mismatch sample. Every threshold is found by a bisection on a DC
* differential input, with short transients and alter, so the mismatch draw is kept.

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

* input: CTLE output resistance and wire, differential part set by alter
vcm cm 0 dc 0.85
vip inp_s cm dc 0
vin inn_s cm dc 0
rsp inp_s inp 400
rsn inn_s inn 400
xwinp inp 0 cparasitic c=20f
xwinn inn 0 cparasitic c=20f

* trim codes of the measured pair, set by alter
vtd5 td5 0 dc 0
vtd4 td4 0 dc 0
vtd3 td3 0 dc 0
vtd2 td2 0 dc 0
vtd1 td1 0 dc 0
vtd0 td0 0 dc 0
vte5 te5 0 dc 0
vte4 te4 0 dc 0
vte3 te3 0 dc 0
vte2 te2 0 dc 0
vte1 te1 0 dc 0
vte0 te0 0 dc 0

* The second pair on the same CTLE outputs stands as a capacitor on each input to
* halve the run time, so its kickback is not in this bench.
xdut inp inn dck eck td5 td4 td3 td2 td1 td0 te5 te4 te3 te2 te1 te0 d db e eb vdd 0 sampler_pair
xpair1p inp 0 cparasitic c=16f
xpair1n inn 0 cparasitic c=16f

* retimer inputs as loads
xld_dp dl d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xld_dn dl d 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xld_ep el e vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xld_en el e 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.control
set num_threads=1

* search state lives in the constant plot, so it survives each transient
let span = 0.2
let steps = 11
let vsup = 0
let level = 0
let code = 0
let magnitude = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let job = 0
let slot = 0
let lo = 0
let hi = 0
let mid = 0
let found = 0
let last = 0
let step = 0
let count = 0
let decision = vector(2)
let code_lo = vector(2)
let code_hi = vector(2)
let codes = vector(2)
let thresholds = vector(8)
let failed = 0
let report = 0

op
let vsup = v(vdd)
destroy all

* Jobs 0 to 5 find the data and edge thresholds at codes 0, +31 and -31. Job 6 is the
* calibration search, and jobs 7 and 8 find the thresholds at the calibrated codes.
while job lt 9
  let codes = vector(2) * 0
  if floor(job / 2) = 1
    let codes = codes + 31
  end
  if floor(job / 2) = 2
    let codes = codes - 31
  end
  if job = 6
    let code_lo = vector(2) * 0 - 32
    let code_hi = vector(2) * 0 + 32
    let count = 6
  else
    let count = steps
    let lo = -span
    let hi = span
  end
  * A search that never reads 0 leaves code_hi at 32, past the last code, so it is clamped to 31.
  if job gt 6
    let codes = code_hi - (code_hi gt 31)
  end
  let slot = job - 2 * floor(job / 2)
  if job gt 6
    let slot = 1 - slot
  end

  let step = 0
  while step lt count
    if job = 6
      let codes = floor((code_lo + code_hi) / 2)
      let mid = 0
    else
      let mid = (lo + hi) / 2
    end

    * trim codes into the bit sources
    let code = codes[0]
    let magnitude = abs(code)
    let b5 = (code lt 0) * vsup
    let b4 = floor(magnitude / 16) * vsup
    let b3 = (floor(magnitude / 8) - 2 * floor(magnitude / 16)) * vsup
    let b2 = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vsup
    let b1 = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vsup
    let b0 = (magnitude - 2 * floor(magnitude / 2)) * vsup
    alter vtd5 dc = $&b5
    alter vtd4 dc = $&b4
    alter vtd3 dc = $&b3
    alter vtd2 dc = $&b2
    alter vtd1 dc = $&b1
    alter vtd0 dc = $&b0
    let code = codes[1]
    let magnitude = abs(code)
    let b5 = (code lt 0) * vsup
    let b4 = floor(magnitude / 16) * vsup
    let b3 = (floor(magnitude / 8) - 2 * floor(magnitude / 16)) * vsup
    let b2 = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vsup
    let b1 = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vsup
    let b0 = (magnitude - 2 * floor(magnitude / 2)) * vsup
    alter vte5 dc = $&b5
    alter vte4 dc = $&b4
    alter vte3 dc = $&b3
    alter vte2 dc = $&b2
    alter vte1 dc = $&b1
    alter vte0 dc = $&b0

    * differential input, split around the common mode
    let level = mid / 2
    alter vip dc = $&level
    let level = -mid / 2
    alter vin dc = $&level

    * one decision of each sampler, read from the latches at the end
    tran 10p 1.3n
    let last = length(v(d)) - 1
    let decision[0] = v(d)[last] gt vsup / 2
    let decision[1] = v(e)[last] gt vsup / 2
    destroy all

    if job = 6
      let code_lo = decision * codes + (1 - decision) * code_lo
      let code_hi = (1 - decision) * codes + decision * code_hi
    else
      let found = decision[slot]
      if found = 1
        let hi = mid
      else
        let lo = mid
      end
    end
    let step = step + 1
  end

  if job = 6
    let report = code_hi[0] - (code_hi[0] gt 31)
    let code = code_hi[1] - (code_hi[1] gt 31)
    echo sampler calibration codes $&report $&code
  else
    let level = (lo + hi) / 2
    if abs(level) gt span - 2 * (hi - lo)
      let failed = 1
    end
    let thresholds[job - (job gt 6)] = level
    let report = level * 1000
    let code = codes[slot]
    echo sampler job $&job slot $&slot code $&code threshold_mv $&report
  end
  let job = job + 1
end

if failed = 1
  echo "sampler: a threshold lies at the edge of the search span"
  quit 1
end

* figures in mV
let thresholds = thresholds * 1000
let report = max(abs(thresholds[6]), abs(thresholds[7]))
echo "offset_mv = $&report"
let report = max(abs(thresholds[0]), abs(thresholds[1]))
echo "offset_untrimmed_mv = $&report"
let report = min(thresholds[2] - thresholds[0], thresholds[3] - thresholds[1])
echo "trim_up_mv = $&report"
let report = min(thresholds[0] - thresholds[4], thresholds[1] - thresholds[5])
echo "trim_down_mv = $&report"
let report = max(thresholds[2] - thresholds[4], thresholds[3] - thresholds[5]) / 62
echo "lsb_mv = $&report"
.endc
.end
