* sampler_pair offset, calibration search and trim transfer at the front end's operating point
* One run is one mismatch sample. Each decision is one short transient from the operating
* point, and the trim codes and the test current are changed by alter, which keeps the draw.
* The latches are read 0.85 ns after the edge clock. An unresolved comparator leaves its
* latch in the operating-point state, and at ss 0.55 ns biased the edge thresholds.
* That state is whatever the gmin stepping ends in, and a decision near a threshold depends on
* it, so any change to the solver's options, time step or search order moves the figures. The
* 10 ps step cap is also what holds a threshold to about 10 uV.

vdd vdd 0 {vdd}
iref vdd iref 50u

* clocks from CMOS drivers behind 50 ohm sources, edge a quarter period after data
vckd ckd_s 0 pulse(0 {vdd} 0.08n 30p 30p 470p 1n)
vcke cke_s 0 pulse(0 {vdd} 0.33n 30p 30p 470p 1n)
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

* front end as in the slice, with CAL asserted as calibration asserts it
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

* The test input is a differential current into the CTLE outputs, set by alter. CAL holds the
* CTLE's gates together and the coupling passes no DC, so no input at the pads could reach the
* pair. The current source adds no admittance, so the pair keeps the CTLE's own common mode,
* output resistance and kickback load, and the differential at its pins is read back from every
* run's operating point instead of being computed from a resistance.
iinj inn inp dc 0

* trim codes of the measured pair, set by alter, each through the logic's bit driver
vtd6 td6set 0 dc 0
vtd5 td5set 0 dc 0
vtd4 td4set 0 dc 0
vtd3 td3set 0 dc 0
vtd2 td2set 0 dc 0
vtd1 td1set 0 dc 0
vtd0 td0set 0 dc 0
vte6 te6set 0 dc 0
vte5 te5set 0 dc 0
vte4 te4set 0 dc 0
vte3 te3set 0 dc 0
vte2 te2set 0 dc 0
vte1 te1set 0 dc 0
vte0 te0set 0 dc 0
xtd6 td6set td6 vdd 0 control_bit
xtd5 td5set td5 vdd 0 control_bit
xtd4 td4set td4 vdd 0 control_bit
xtd3 td3set td3 vdd 0 control_bit
xtd2 td2set td2 vdd 0 control_bit
xtd1 td1set td1 vdd 0 control_bit
xtd0 td0set td0 vdd 0 control_bit
xte6 te6set te6 vdd 0 control_bit
xte5 te5set te5 vdd 0 control_bit
xte4 te4set te4 vdd 0 control_bit
xte3 te3set te3 vdd 0 control_bit
xte2 te2set te2 vdd 0 control_bit
xte1 te1set te1 vdd 0 control_bit
xte0 te0set te0 vdd 0 control_bit

* The second pair on the same CTLE outputs stands as a capacitor on each input to
* halve the run time, so its kickback is not in this bench.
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

* search state lives in the constant plot, so it survives each transient
let vsup = @vdd[dc]
let codes = vector(2) * 0
let decision = vector(2) * 0
let code = 0
let magnitude = 0
let bit = 0
let level = 0
let last = 0
let step = 0
let steps = 0
let slot = 0
let job = 0
let target = 0
let lo = 0
let hi = 0
let mid = 0
let bottom = 0
let top = 0
let lsb = 0
let failed = 0
let report = 0
let code_lo = vector(2) * 0 - 64
let code_hi = vector(2) * 0 + 64
let trim = vector(2) * 0
let reach_up = vector(2) * 0
let reach_down = vector(2) * 0
let untrimmed = vector(2) * 0
let steps_lsb = vector(2) * 0
let near = vector(10) * 0
let present = vector(10) * 0
let step_max = 0
let index = 0
let current = 0
let pins = 0
let pins_lo = 0
let pins_hi = 0
let ctle_offset = 0
let input_cm = 0
let transimpedance = 0

* CTLE output at rest, and the differential that a known test current gives at the pins
op
let ctle_offset = v(inp) - v(inn)
let input_cm = (v(inp) + v(inn)) / 2
destroy all
let current = 200e-6
alter iinj dc = $&current
op
let transimpedance = (v(inp) - v(inn) - ctle_offset) / current
destroy all
if transimpedance lt 50
  let report = transimpedance
  echo "sampler: 200 uA into the CTLE outputs moves the pins by $&report ohm only"
  quit 1
end

* Calibration as the logic runs it: with zero input, halve the codes -64 to 64 for both
* comparators at once and keep code_hi, the lowest code that reads 0. Code -64 and 64 are
* never applied, so code_hi at either of them means no crossing inside the range.
let steps = 7
let step = 0
while step lt steps
  let codes = floor((code_lo + code_hi) / 2)

  * codes into the bit sources, input, one decision of each comparator
  let code = codes[0]
  let magnitude = abs(code)
  let bit = (code lt 0) * vsup
  alter vtd6 dc = $&bit
  let bit = (floor(magnitude / 32) - 2 * floor(magnitude / 64)) * vsup
  alter vtd5 dc = $&bit
  let bit = (floor(magnitude / 16) - 2 * floor(magnitude / 32)) * vsup
  alter vtd4 dc = $&bit
  let bit = (floor(magnitude / 8) - 2 * floor(magnitude / 16)) * vsup
  alter vtd3 dc = $&bit
  let bit = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vsup
  alter vtd2 dc = $&bit
  let bit = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vsup
  alter vtd1 dc = $&bit
  let bit = (magnitude - 2 * floor(magnitude / 2)) * vsup
  alter vtd0 dc = $&bit
  let code = codes[1]
  let magnitude = abs(code)
  let bit = (code lt 0) * vsup
  alter vte6 dc = $&bit
  let bit = (floor(magnitude / 32) - 2 * floor(magnitude / 64)) * vsup
  alter vte5 dc = $&bit
  let bit = (floor(magnitude / 16) - 2 * floor(magnitude / 32)) * vsup
  alter vte4 dc = $&bit
  let bit = (floor(magnitude / 8) - 2 * floor(magnitude / 16)) * vsup
  alter vte3 dc = $&bit
  let bit = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vsup
  alter vte2 dc = $&bit
  let bit = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vsup
  alter vte1 dc = $&bit
  let bit = (magnitude - 2 * floor(magnitude / 2)) * vsup
  alter vte0 dc = $&bit
  let current = 0
  alter iinj dc = $&current
  tran 10p 1.2n
  let last = length(v(d)) - 1
  let decision[0] = v(d)[last] gt vsup / 2
  let decision[1] = v(e)[last] gt vsup / 2
  destroy all

  let code_lo = decision * codes + (1 - decision) * code_lo
  let code_hi = (1 - decision) * codes + decision * code_hi
  let step = step + 1
end

let slot = 0
while slot lt 2
  set name = data
  if slot = 1
    set name = edge
  end
  let code = code_hi[slot]
  if code gt 63
    echo "sampler: the $name comparator still reads 1 at code 63, so its crossing lies past the end of the trim range"
    let failed = 1
  end
  if code lt -62
    echo "sampler: the $name comparator reads 0 already at code -63, so its crossing lies past the end of the trim range"
    let failed = 1
  end
  let slot = slot + 1
end
if failed = 1
  quit 1
end
let trim = code_hi
let report = trim[0]
let code = trim[1]
echo "sampler calibration codes $&report $&code"

* Thresholds, one comparator at a time while the other holds its calibrated code.
* Jobs: 0 and 1 the ends of the range, 2 the chosen code c, 3 and 4 the codes c+1 and c+2,
* 5 and 6 the codes c-1 and c-2, 7 code 0 when it lies outside c-2 to c+2. The ends are
* bracketed by zero because t(c) > 0 > t(c-1); the codes near c start from the mean step.
let slot = 0
while slot lt 2
  set name = data
  if slot = 1
    set name = edge
  end
  let job = 0
  while job lt 8
    let steps = 8
    let target = 99
    if job = 0
      let target = 63
      let bottom = -0.02
      let top = 0.5
    end
    if job = 1
      let target = -63
      let bottom = -0.5
      let top = 0.02
    end
    if job = 2
      let target = trim[slot]
      let bottom = -2 * lsb
      let top = 8 * lsb
    end
    if job = 3 or job = 4
      let target = trim[slot] + job - 2
      let index = 5 * slot + job - 1
      let level = near[index]
      let bottom = level - 2 * lsb
      let top = level + 8 * lsb
    end
    if job = 5 or job = 6
      let target = trim[slot] + 4 - job
      let index = 5 * slot + 7 - job
      let level = near[index]
      let bottom = level - 8 * lsb
      let top = level + 2 * lsb
    end
    if job = 7
      if abs(trim[slot]) gt 2
        let target = 0
        let level = (0.5 - trim[slot]) * lsb
        let bottom = level - 8 * lsb
        let top = level + 8 * lsb
        let steps = 9
      end
    end

    if abs(target) le 63
      let codes = trim
      let codes[slot] = target
      let lo = bottom
      let hi = top
      let pins_lo = bottom
      let pins_hi = top
      let step = 0
      while step lt steps
        let mid = (lo + hi) / 2

        * codes into the bit sources, input, one decision of each comparator
        let code = codes[0]
        let magnitude = abs(code)
        let bit = (code lt 0) * vsup
        alter vtd6 dc = $&bit
        let bit = (floor(magnitude / 32) - 2 * floor(magnitude / 64)) * vsup
        alter vtd5 dc = $&bit
        let bit = (floor(magnitude / 16) - 2 * floor(magnitude / 32)) * vsup
        alter vtd4 dc = $&bit
        let bit = (floor(magnitude / 8) - 2 * floor(magnitude / 16)) * vsup
        alter vtd3 dc = $&bit
        let bit = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vsup
        alter vtd2 dc = $&bit
        let bit = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vsup
        alter vtd1 dc = $&bit
        let bit = (magnitude - 2 * floor(magnitude / 2)) * vsup
        alter vtd0 dc = $&bit
        let code = codes[1]
        let magnitude = abs(code)
        let bit = (code lt 0) * vsup
        alter vte6 dc = $&bit
        let bit = (floor(magnitude / 32) - 2 * floor(magnitude / 64)) * vsup
        alter vte5 dc = $&bit
        let bit = (floor(magnitude / 16) - 2 * floor(magnitude / 32)) * vsup
        alter vte4 dc = $&bit
        let bit = (floor(magnitude / 8) - 2 * floor(magnitude / 16)) * vsup
        alter vte3 dc = $&bit
        let bit = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vsup
        alter vte2 dc = $&bit
        let bit = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vsup
        alter vte1 dc = $&bit
        let bit = (magnitude - 2 * floor(magnitude / 2)) * vsup
        alter vte0 dc = $&bit
        let current = mid / transimpedance
        alter iinj dc = $&current
        tran 10p 1.2n
        let last = length(v(d)) - 1
        let decision[0] = v(d)[last] gt vsup / 2
        let decision[1] = v(e)[last] gt vsup / 2
        let pins = v(inp)[0] - v(inn)[0] - ctle_offset
        destroy all

        if decision[slot] = 1
          let hi = mid
          let pins_hi = pins
        else
          let lo = mid
          let pins_lo = pins
        end
        let step = step + 1
      end

      * A threshold outside the span leaves one end of the bracket where it started.
      if hi gt top - (hi - lo) / 2 or lo lt bottom + (hi - lo) / 2
        let report = target
        echo "sampler: the $name comparator has its threshold at code $&report outside the search span"
        let failed = 1
      end
      let level = (pins_lo + pins_hi) / 2
      if job = 0
        let reach_up[slot] = level
      end
      if job = 1
        let reach_down[slot] = level
        let lsb = (reach_up[slot] - reach_down[slot]) / 126
        let steps_lsb[slot] = lsb
      end
      if job gt 1 and job lt 7
        let index = 5 * slot + target - trim[slot] + 2
        let near[index] = level
        let present[index] = 1
      end
      if job = 7
        let untrimmed[slot] = level
      end
      let report = level * 1000
      echo "sampler comparator $&slot code $&target threshold_mv $&report"
    end
    let job = job + 1
  end
  if abs(trim[slot]) le 2
    let index = 5 * slot + 2 - trim[slot]
    let untrimmed[slot] = near[index]
  end
  let slot = slot + 1
end

if failed = 1
  quit 1
end

* largest single-code step within two codes of the chosen code, both comparators
let job = 0
while job lt 10
  if job - 5 * floor(job / 5) lt 4
    let index = job + 1
    if present[job] = 1 and present[index] = 1
      let level = near[index] - near[job]
      if level gt step_max
        let step_max = level
      end
    end
  end
  let job = job + 1
end

* figures in mV
let report = max(abs(near[2]), abs(near[7])) * 1000
echo "offset_mv = $&report"
let report = min(reach_up[0] - untrimmed[0], reach_up[1] - untrimmed[1]) * 1000
echo "trim_up_mv = $&report"
let report = min(untrimmed[0] - reach_down[0], untrimmed[1] - reach_down[1]) * 1000
echo "trim_down_mv = $&report"
let report = step_max * 1000
echo "trim_step_max_mv = $&report"
let report = untrimmed[0] * 1000
echo "offset_data_mv = $&report"
let report = untrimmed[1] * 1000
echo "offset_edge_mv = $&report"
let report = steps_lsb[0] * 1000
echo "lsb_data_mv = $&report"
let report = steps_lsb[1] * 1000
echo "lsb_edge_mv = $&report"
let report = trim[0]
echo "trim_data_code = $&report"
let report = trim[1]
echo "trim_edge_code = $&report"
let report = near[2] * 1000
echo "residual_data_mv = $&report"
let report = near[7] * 1000
echo "residual_edge_mv = $&report"
let report = ctle_offset * 1000
echo "ctle_offset_mv = $&report"
let report = input_cm
echo "input_cm_v = $&report"
let report = transimpedance
echo "transimpedance_ohm = $&report"
.endc
.end
