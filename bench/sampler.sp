* sampler_pair offset, calibration search and trim transfer at the front end's operating point
* One run is one mismatch sample, and every search runs inside one transient of 1 GHz clock cycles.

vdd vdd 0 {vdd}
iref vdd iref 50u

* Clocks through pi's own sampler clock drivers and wire loads, each driver fed from a 50 ohm
* source. The sources' high time is trimmed by alter until the low time at the pair's pins is
* precharge_ps, and the edge clock follows the data clock by a quarter period.
vprecharge precharge 0 {precharge_ps * 1e-12}
vckd ckd_s 0 pulse(0 {vdd} 0.5n 30p 30p {(970 - precharge_ps) * 1e-12} 1n)
vcke cke_s 0 pulse(0 {vdd} 0.75n 30p 30p {(970 - precharge_ps) * 1e-12} 1n)
rckd ckd_s ckd_r 50
rcke cke_s cke_r 50
xckd ckd_r dck vdd 0 sck_driver
xcke cke_r eck vdd 0 sck_driver
xwdck dck 0 cparasitic c=10f
xweck eck 0 cparasitic c=10f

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

* The test input is a differential current into the CTLE outputs, stepped by alter between
* decisions. CAL holds the CTLE's gates together and the coupling passes no DC, so no input at the
* pads could reach the pair. The current source adds no admittance, so the pair keeps the CTLE's
* own common mode, output resistance and kickback load, and the level of each decision is the
* differential read at the pins just before the comparator's clock rises.
iinj inn inp pulse(0 0 0 30p 30p 10u 20u)

* trim codes of the measured pair, stepped by alter, each through the logic's bit driver
vtd6 td6set 0 pulse(0 0 0 30p 30p 10u 20u)
vtd5 td5set 0 pulse(0 0 0 30p 30p 10u 20u)
vtd4 td4set 0 pulse(0 0 0 30p 30p 10u 20u)
vtd3 td3set 0 pulse(0 0 0 30p 30p 10u 20u)
vtd2 td2set 0 pulse(0 0 0 30p 30p 10u 20u)
vtd1 td1set 0 pulse(0 0 0 30p 30p 10u 20u)
vtd0 td0set 0 pulse(0 0 0 30p 30p 10u 20u)
vte6 te6set 0 pulse(0 0 0 30p 30p 10u 20u)
vte5 te5set 0 pulse(0 0 0 30p 30p 10u 20u)
vte4 te4set 0 pulse(0 0 0 30p 30p 10u 20u)
vte3 te3set 0 pulse(0 0 0 30p 30p 10u 20u)
vte2 te2set 0 pulse(0 0 0 30p 30p 10u 20u)
vte1 te1set 0 pulse(0 0 0 30p 30p 10u 20u)
vte0 te0set 0 pulse(0 0 0 30p 30p 10u 20u)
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
save v(d) v(e) v(inp) v(inn) v(dck) v(eck)

* search state lives in the constant plot, so the transient's own vectors never shadow it
let vsup = @vdd[dc]
let half = vsup / 2
let period = 1e-9
let cap = 25e-12
let margin = 10e-3
let weights = 2^(5 - vector(6))
let failed = 0
let report = 0
let code = 0
let magnitude = 0
let index = 0
let slot = 0
let timing = 1
let cycle = 1
let stage = 0
let kind = 0
let kind_next = 0
let search = 0
let search_next = 0
let forcings = 0
let level = 0
let level_next = 0
let applied = 0
let now = 0
let when = 0
let last = 0
let bit_from = 0
let bit_to = 0
let bits = vector(14) * 0
let bits_applied = vector(14) * 0
let codes = vector(2) * 0
let code_lo = vector(2) * 0 - 64
let code_hi = vector(2) * 0 + 64
let cal_step = 0
let trim = vector(2) * 0
let decision = vector(2) * 0
let undecided = 0
let reader = 0
let pins = 0
let job = 0
let job_code = 0
let job_start = 1
let position = 0
let available = 0
let unit = 4e-3
let sequence = vector(9) * 0 - 1
let sequence[0] = 2
let sequence[1] = 3
let sequence[2] = 4
let sequence[3] = 5
let sequence[4] = 6
let sequence[5] = 0
let sequence[6] = 1
let sequence[7] = 7
let steps = 0
let bottom = 0
let top = 0
let reference = 0
let lo = vector(2) * 0
let hi = vector(2) * 0
let pins_lo = vector(2) * 0
let pins_hi = vector(2) * 0
let count = vector(2) * 0
let blocked = vector(2) * 0
let found = vector(32) * 0
let done = vector(32) * 0
let lsb = vector(2) * 0
let clock = vector(2) * 0
let width = vector(2) * 0
let start = vector(2) * 0
let low = vector(2) * 0
let target = 0
let current = 0
let ctle_offset = 0
let input_cm = 0
let transimpedance = 0

* CTLE output at rest, and the differential that a known test current gives at the pins
op
let ctle_offset = v(inp) - v(inn)
let input_cm = (v(inp) + v(inn)) / 2
destroy all
let current = 200e-6
alter iinj pulse = [ $&current $&current 0 30p 30p 10u 20u ]
op
let transimpedance = (v(inp) - v(inn) - ctle_offset) / current
destroy all
alter iinj pulse = [ 0 0 0 30p 30p 10u 20u ]
if transimpedance lt 50
  let report = transimpedance
  echo "sampler: 200 uA into the CTLE outputs moves the pins by $&report ohm only"
  quit 1
end

* Clock low time at the pair's pins, from the second fall to the third rise. One short run
* trims each source's high time, and the main run below must then hold it within 2 ps.
let target = @vprecharge[dc]
let shape = @vckd[pulse]
let start[0] = shape[2]
let width[0] = shape[5]
let shape = @vcke[pulse]
let start[1] = shape[2]
let width[1] = shape[5]
tran 10p 3n 0 $&cap
let data_fall = -1
let data_rise = -1
let edge_fall = -1
let edge_rise = -1
meas tran data_fall when v(dck)=$&half fall=2
meas tran data_rise when v(dck)=$&half rise=3
meas tran edge_fall when v(eck)=$&half fall=2
meas tran edge_rise when v(eck)=$&half rise=3
if data_fall lt 0 or data_rise lt data_fall or edge_fall lt 0 or edge_rise lt edge_fall
  echo "sampler: a sampler clock has no low phase in its first three cycles"
  quit 1
end
let low[0] = data_rise - data_fall
let low[1] = edge_rise - edge_fall
destroy all
let width = width + low - target
let when = start[0]
let now = width[0]
alter vckd pulse = [ 0 $&vsup $&when 30p 30p $&now 1n ]
let when = start[1]
let now = width[1]
alter vcke pulse = [ 0 $&vsup $&when 30p 30p $&now 1n ]

* Main run, stopped 745 ps after every clock of the comparator being measured, just before its
* precharge. The stop reads that decision and the pins' level it was taken at, and steps the
* input and the trims 770 ps after the clock. Decisions near a threshold can take over 400 ps to
* reach the latch, so the read waits. The input then has 230 ps to settle, which is enough
* because every threshold is the level read back at the pins.
stop when time > 3.1n
tran 10p 2u 0 $&cap
let data_fall = -1
let data_rise = -1
let edge_fall = -1
let edge_rise = -1
meas tran data_fall when v(dck)=$&half fall=2
meas tran data_rise when v(dck)=$&half rise=3
meas tran edge_fall when v(eck)=$&half fall=2
meas tran edge_rise when v(eck)=$&half rise=3
if data_fall lt 0 or data_rise lt data_fall or edge_fall lt 0 or edge_rise lt edge_fall
  echo "sampler: a sampler clock has no low phase in its first three cycles"
  quit 1
end
let low[0] = data_rise - data_fall
let low[1] = edge_rise - edge_fall
let report = low[0] * 1e12
let now = low[1] * 1e12
echo "sampler clock low time at the pins: data $&report ps, edge $&now ps"
if abs(low[0] - target) gt 2e-12 or abs(low[1] - target) gt 2e-12
  let report = target * 1e12
  echo "sampler: the clock low time at the pair's pins is off precharge_ps = $&report ps by more than 2 ps"
  quit 1
end
let report = (low[0] - target) * 1e12
echo "precharge_error_data_ps = $&report"
let report = (low[1] - target) * 1e12
echo "precharge_error_edge_ps = $&report"
let clock[0] = data_rise
let clock[1] = edge_rise

* Calibration as the logic runs it: with zero input, halve the codes -64 to 64 for both
* comparators at once and keep code_hi, the lowest code that reads 0. Code -64 and 64 are
* never applied, so code_hi at either of them means no crossing inside the range. Each code
* gets an idle cycle for its trim lines to settle, then the cycle that decides.
while stage lt 2
  let when = clock[timing] + cycle * period + 745e-12
  delete all
  stop when time > $&when
  resume
  let last = length(time) - 1
  if time[last] lt when
    echo "sampler: the main transient ended before the searches did"
    quit 1
  end

  * decisions of this cycle, read just before the comparator's clock falls
  let reader = timing
  if stage = 0
    let reader = 0
  end
  while reader le timing
    let when = clock[reader] + cycle * period + 745e-12
    let latch = -1
    meas tran latch find v(d) at=$&when
    if reader = 1
      meas tran latch find v(e) at=$&when
    end
    let decision[reader] = latch gt half
    if abs(latch - half) lt vsup / 4
      let undecided = undecided + 1
    end
    let reader = reader + 1
  end
  let when = clock[timing] + cycle * period - 5e-12
  let pin_p = 0
  let pin_n = 0
  meas tran pin_p find v(inp) at=$&when
  meas tran pin_n find v(inn) at=$&when
  let pins = pin_p - pin_n - ctle_offset

  if kind = 3
    let code_lo = decision * codes + (1 - decision) * code_lo
    let code_hi = (1 - decision) * codes + decision * code_hi
  end
  if kind = 2
    if decision[timing] = 1
      let hi[search] = level
      let pins_hi[search] = pins
    else
      let lo[search] = level
      let pins_lo[search] = pins
    end
    let count[search] = count[search] + 1
  end

  * plan the next cycle
  let now = clock[timing] + cycle * period + 770e-12
  let kind_next = 0
  let level_next = applied
  if stage = 0
    if kind = 3
      let cal_step = cal_step + 1
    end
    if kind = 0
      let kind_next = 3
    end
    if kind = 3 and cal_step lt 7
      let codes = floor((code_lo + code_hi) / 2)
    end
    if kind = 3 and cal_step = 7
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
      let stage = 1
      let slot = 0
      let position = 0
      let job = sequence[0]
      let job_start = 1
    end
  end

  * Thresholds, one comparator at a time while the other holds its calibrated code. Jobs, in
  * the order run: 2 the chosen code c, 3 and 4 the codes c+1 and c+2, 5 and 6 the codes c-1
  * and c-2, 0 and 1 the ends of the range, 7 code 0 when it lies outside c-2 to c+2. Each
  * job runs two searches, one for decisions after a 0 and one after a 1, and each cycle
  * measures for the search whose prior sign the last decision gave.
  if stage = 1 and job_start = 0
    if count[0] ge steps and count[1] ge steps
      set name = data
      if slot = 1
        set name = edge
      end
      let search = 0
      while search lt 2 and steps gt 0
        let index = (8 * slot + job) * 2 + search
        let report = job_code
        if blocked[search] = 1
          let hi[search] = top + 1
          let lo[search] = bottom - 1
        end
        if hi[search] eq top
          echo "sampler: the $name comparator at code $&report after a $&search still reads 0 at the top of its search span"
          let failed = 1
        end
        if lo[search] eq bottom
          echo "sampler: the $name comparator at code $&report after a $&search already reads 1 at the bottom of its search span"
          let failed = 1
        end
        if hi[search] lt top and lo[search] gt bottom
          let found[index] = (pins_lo[search] + pins_hi[search]) / 2
          let done[index] = 1
          let level = found[index] * 1000
          echo "sampler comparator $&slot code $&report prior $&search threshold_mv $&level"
        end
        let search = search + 1
      end
      if job = 1
        let index = 16 * slot
        let lsb[slot] = (min(found[index], found[index + 1]) - max(found[index + 2], found[index + 3])) / 62
      end
      let position = position + 1
      let job = sequence[position]
      if job = 7 and abs(trim[slot]) le 2
        let position = position + 1
        let job = sequence[position]
      end
      if job lt 0
        let slot = slot + 1
        let position = 0
        let job = sequence[0]
      end
      if slot = 2
        let stage = 2
      else
        let job_start = 1
      end
    else
      set name = data
      if slot = 1
        set name = edge
      end
      let search = decision[timing]
      if count[search] ge steps
        let search = 1 - search
        let kind_next = 1
        let level_next = lo[0] - margin
        if search = 1
          let level_next = hi[1] + margin
        end
        let forcings = forcings + 1

        * A latch that a forcing input beyond the span does not set ends the job. Its
        * search then stands unfinished and fails above.
        if forcings gt 2
          let report = job_code
          echo "sampler: the $name comparator at code $&report never decides $&search, even with the input $&margin V beyond its search span"
          let failed = 1
          let blocked[search] = 1
          let count = vector(2) * 0 + steps
          let kind_next = 0
        end
      else
        let kind_next = 2
        let search_next = search
        let level_next = (lo[search] + hi[search]) / 2
        let forcings = 0
      end
    end
  end

  * The reach is taken at codes 31 and -31. In continuous clocking a trim step is near 8 mV at
  * ss, so code -63 of some samples lies past 0.6 V, beyond what the CTLE delivers, and the
  * comparator then reads 1 whatever the input. Half the range is a lower bound of the reach.
  * Each reach span starts just past zero on the side the forcing input comes from and ends at
  * 0.33 V, because at ss a forcing input of -0.46 V left the comparator at code -31 reading 1.
  * Spans near c are in units of 4 mV, about one trim step, and code 0 is searched from c in
  * mean steps. A job whose reference threshold failed is skipped.
  if stage = 1 and job_start = 1
    let job_start = 0
    let timing = slot
    let codes = trim
    let steps = 6
    let reference = 0
    let available = 1
    if job = 0
      let job_code = 31
      let bottom = -0.02
      if trim[slot] gt 28
        let bottom = (31 - trim[slot]) * 0.009
      end
      let top = 0.33
      let steps = 8
    end
    if job = 1
      let job_code = -31
      let bottom = -0.33
      let top = 0.02
      if trim[slot] lt -28
        let top = (-31 - trim[slot]) * 0.009
      end
      let steps = 8
    end
    if job = 2
      let job_code = trim[slot]
      let bottom = -1.5 * unit
      let top = 3 * unit
      let steps = 7
    end
    if job ge 3 and job le 7
      let index = (8 * slot + job - 1) * 2
      if job = 3 or job = 5 or job = 7
        let index = (8 * slot + 2) * 2
      end
      let available = done[index] + done[index + 1]
      let reference = (found[index] * done[index] + found[index + 1] * done[index + 1]) / max(available, 1)
    end
    if job = 3 or job = 4
      let job_code = trim[slot] + job - 2
      let bottom = reference - 0.5 * unit
      let top = reference + 2.5 * unit
    end
    if job = 5 or job = 6
      let job_code = trim[slot] + 4 - job
      let bottom = reference - 2.5 * unit
      let top = reference + 0.5 * unit
    end
    if job = 7
      let job_code = 0
      let reference = reference - trim[slot] * lsb[slot]
      let bottom = reference - 3 * lsb[slot]
      let top = reference + 3 * lsb[slot]
      let steps = 7
      let index = 16 * slot
      let available = available * done[index] * done[index + 1] * done[index + 2] * done[index + 3]
    end
    if abs(job_code) gt 63
      let available = 1
      let steps = 0
    end
    if available = 0
      let report = job_code
      echo "sampler: code $&report is not searched because the code next to it has no threshold"
      let failed = 1
      let steps = 0
    end
    let codes[slot] = job_code
    let lo = vector(2) * 0 + bottom
    let hi = vector(2) * 0 + top
    let pins_lo = lo
    let pins_hi = hi
    let count = vector(2) * 0
    let blocked = vector(2) * 0
    let forcings = 0
    let kind_next = 1
    let level_next = bottom - margin
    let now = clock[timing] + cycle * period + 770e-12
    if now lt time[last] + 40e-12
      let now = time[last] + 40e-12
    end
  end

  * codes into the bit sources, each line stepped with a real edge
  let slot_bits = 0
  while slot_bits lt 2
    let code = codes[slot_bits]
    let magnitude = abs(code)
    let bits[7 * slot_bits] = (code lt 0) * vsup
    let index = 0
    while index lt 6
      let bits[7 * slot_bits + 1 + index] = (floor(magnitude / weights[index]) - 2 * floor(magnitude / (2 * weights[index]))) * vsup
      let index = index + 1
    end
    let slot_bits = slot_bits + 1
  end
  let index = 0
  foreach source vtd6 vtd5 vtd4 vtd3 vtd2 vtd1 vtd0 vte6 vte5 vte4 vte3 vte2 vte1 vte0
    if bits[index] ne bits_applied[index]
      let bit_from = bits_applied[index]
      let bit_to = bits[index]
      alter $source pulse = [ $&bit_from $&bit_to $&now 30p 30p 10u 20u ]
    end
    let index = index + 1
  end
  let bits_applied = bits

  * input of the next cycle
  if level_next ne applied
    let bit_from = applied / transimpedance
    let bit_to = level_next / transimpedance
    alter iinj pulse = [ $&bit_from $&bit_to $&now 30p 30p 10u 20u ]
    let applied = level_next
  end
  let kind = kind_next
  let search = search_next
  let level = level_next
  let cycle = cycle + 1
end

let report = undecided
echo "sampler: $&report decisions were still between a quarter and three quarters of the supply when read"
if failed = 1
  shell tclsh $ROOT/bench/cpu_time.tcl
  echo "sampler: some thresholds were not found, see above"
  quit 1
end

* figures, each from the worse of the two prior signs
let residual = vector(2) * 0
let untrimmed = vector(2) * 0
let hysteresis = vector(2) * 0
let have = vector(2) * 0
let order = vector(5) * 0
let order[0] = 6
let order[1] = 5
let order[2] = 2
let order[3] = 3
let order[4] = 4
let trim_up = 1
let trim_down = 1
let reach_count = 0
let step_max = -1
let slot = 0
while slot lt 2
  let index = (8 * slot + 2) * 2
  let residual[slot] = found[index]
  if abs(found[index + 1]) gt abs(found[index])
    let residual[slot] = found[index + 1]
  end
  let hysteresis[slot] = found[index] - found[index + 1]
  let have[slot] = done[index] * done[index + 1]

  * code 0 is job 7, or one of the codes near c
  let job = 7
  let code = -trim[slot]
  if code ge 0 and code le 2
    let job = 2 + code
  end
  if code lt 0 and code ge -2
    let job = 4 - code
  end
  let index = (8 * slot + job) * 2
  let untrimmed[slot] = found[index]
  if abs(found[index + 1]) gt abs(found[index])
    let untrimmed[slot] = found[index + 1]
  end
  let lsb[slot] = (min(found[16 * slot], found[16 * slot + 1]) - max(found[16 * slot + 2], found[16 * slot + 3])) / 62
  let reach_count = reach_count + done[index] * done[index + 1] * done[16 * slot] * done[16 * slot + 1] * done[16 * slot + 2] * done[16 * slot + 3]

  let search = 0
  while search lt 2
    let level = found[index + search]
    let now = found[16 * slot + search] - level
    if now lt trim_up
      let trim_up = now
    end
    let now = level - found[16 * slot + 2 + search]
    if now lt trim_down
      let trim_down = now
    end
    let job = 0
    while job lt 4
      let code = (8 * slot + order[job]) * 2 + search
      let magnitude = (8 * slot + order[job + 1]) * 2 + search
      if done[code] = 1 and done[magnitude] = 1
        let now = found[magnitude] - found[code]
        if now gt step_max
          let step_max = now
        end
      end
      let job = job + 1
    end
    let search = search + 1
  end
  let slot = slot + 1
end

* figures in mV, each printed only when every threshold it takes was found
if have[0] = 1 and have[1] = 1
  let report = max(abs(residual[0]), abs(residual[1])) * 1000
  echo "offset_mv = $&report"
  let report = residual[0] * 1000
  echo "residual_data_mv = $&report"
  let report = residual[1] * 1000
  echo "residual_edge_mv = $&report"
  let report = hysteresis[0] * 1000
  echo "hysteresis_data_mv = $&report"
  let report = hysteresis[1] * 1000
  echo "hysteresis_edge_mv = $&report"
  let report = hysteresis[0] * 1000
  if abs(hysteresis[1]) gt abs(hysteresis[0])
    let report = hysteresis[1] * 1000
  end
  echo "hysteresis_mv = $&report"
end
if reach_count = 2
  let report = trim_up * 1000
  echo "trim_up_mv = $&report"
  let report = trim_down * 1000
  echo "trim_down_mv = $&report"
  let report = untrimmed[0] * 1000
  echo "offset_data_mv = $&report"
  let report = untrimmed[1] * 1000
  echo "offset_edge_mv = $&report"
  let report = lsb[0] * 1000
  echo "lsb_data_mv = $&report"
  let report = lsb[1] * 1000
  echo "lsb_edge_mv = $&report"
end
if step_max gt -1
  let report = step_max * 1000
  echo "trim_step_max_mv = $&report"
end
let report = trim[0]
echo "trim_data_code = $&report"
let report = trim[1]
echo "trim_edge_code = $&report"
let report = ctle_offset * 1000
echo "ctle_offset_mv = $&report"
let report = input_cm
echo "input_cm_v = $&report"
let report = transimpedance
echo "transimpedance_ohm = $&report"
let report = cycle
echo "cycles = $&report"
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
.end
