* Kudra div5 and demux5 testbench
* Cells and corner models are supplied by the sign-off tool.

vsup vdd 0 {vdd}

* 1 GHz logic clock from a 50 ohm source through the interpolator's own lck_driver, loaded as
* DLCK is in the slice: wire, the retimer's clock pin, four demux5 and div5
vclk ck_src 0 pulse(0 {vdd} 0.5n 60p 60p 0.44n 1n)
xrclk ck_src ck_in 0 rppd w=4u l=0.5u
xlclk ck_in dlck vdd 0 lck_driver
xwdlck dlck 0 cparasitic c=30f
* the retimer's DLCK side: its pin stage and the five flip-flops on it, four of which launch
* the DIN streams below
xmrtn rt_ck dlck 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmrtp rt_ck dlck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmrt2n rt_ckp rt_ck 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmrt2p rt_ckp rt_ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcrt rt_ck 0 cparasitic c=4f
xcrtp rt_ckp 0 cparasitic c=4f
xrtspare 0 rt_ckp rt_ck rt_q rt_qb vdd 0 dff

* Data streams in place of the retimer's outputs, launched from DLCK by flip-flops as the
* retimer launches RD0 to RE1, so they keep the retimer's timing against DLCK at every corner.
* The lag of DLCK behind DSCK does not enter this bench, since no sampler clock runs here. The
* patterns change in mid-cycle, away from the launching edges.
vpat0 p0 0 pulse(0 {vdd} 1.25n 60p 60p 0.94n 3n)
vpat1 p1 0 pulse(0 {vdd} 1.25n 60p 60p 2.94n 7n)
vpat2 p2 0 pulse(0 {vdd} 1.25n 60p 60p 0.94n 4n)
vpat3 p3 0 pulse(0 {vdd} 1.25n 60p 60p 3.94n 9n)
xmd0n pd0 p0 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xmd0p pd0 p0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xmd1n pd1 p1 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xmd1p pd1 p1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xmd2n pd2 p2 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xmd2p pd2 p2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xmd3n pd3 p3 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xmd3p pd3 p3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xlaunch0 pd0 rt_ckp rt_ck din0 din0_b vdd 0 dff
xlaunch1 pd1 rt_ckp rt_ck din1 din1_b vdd 0 dff
xlaunch2 pd2 rt_ckp rt_ck din2 din2_b vdd 0 dff
xlaunch3 pd3 rt_ckp rt_ck din3 din3_b vdd 0 dff
xwdin0 din0 0 cparasitic c=5f
xwdin1 din1 0 cparasitic c=5f
xwdin2 din2 0 cparasitic c=5f
xwdin3 din3 0 cparasitic c=5f

* devices under test, with ammeters on the supply and clock pin of one of each
vidm vdd vdd_dm 0
vidv vdd vdd_dv 0
vickm dlck ck_dm 0
vickv dlck ck_dv 0
xdiv ck_dv load clk200 vdd_dv 0 div5
xdm0 din0 ck_dm load w04 w03 w02 w01 w00 vdd_dm 0 demux5
xdm1 din1 dlck load w14 w13 w12 w11 w10 vdd 0 demux5
xdm2 din2 dlck load w24 w23 w22 w21 w20 vdd 0 demux5
xdm3 din3 dlck load w34 w33 w32 w31 w30 vdd 0 demux5
xwload load 0 cparasitic c=10f

* word clock into the root of the logic's clock tree
xwclk200 clk200 0 cparasitic c=40f
xmc2n c200_in clk200 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmc2p c200_in clk200 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* word outputs into the logic's input flip-flops over about 10 fF of wire
xww00 w00 0 cparasitic c=10f
xww01 w01 0 cparasitic c=10f
xww02 w02 0 cparasitic c=10f
xww03 w03 0 cparasitic c=10f
xww04 w04 0 cparasitic c=10f
xww10 w10 0 cparasitic c=10f
xww11 w11 0 cparasitic c=10f
xww12 w12 0 cparasitic c=10f
xww13 w13 0 cparasitic c=10f
xww14 w14 0 cparasitic c=10f
xww20 w20 0 cparasitic c=10f
xww21 w21 0 cparasitic c=10f
xww22 w22 0 cparasitic c=10f
xww23 w23 0 cparasitic c=10f
xww24 w24 0 cparasitic c=10f
xww30 w30 0 cparasitic c=10f
xww31 w31 0 cparasitic c=10f
xww32 w32 0 cparasitic c=10f
xww33 w33 0 cparasitic c=10f
xww34 w34 0 cparasitic c=10f
xmg00 g00 w00 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg01 g01 w01 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg02 g02 w02 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg03 g03 w03 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg04 g04 w04 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg10 g10 w10 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg11 g11 w11 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg12 g12 w12 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg13 g13 w13 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg14 g14 w14 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg20 g20 w20 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg21 g21 w21 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg22 g22 w22 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg23 g23 w23 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg24 g24 w24 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg30 g30 w30 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg31 g31 w31 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg32 g32 w32 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg33 g33 w33 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmg34 g34 w34 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmh00 g00 w00 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh01 g01 w01 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh02 g02 w02 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh03 g03 w03 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh04 g04 w04 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh10 g10 w10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh11 g11 w11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh12 g12 w12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh13 g13 w13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh14 g14 w14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh20 g20 w20 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh21 g21 w21 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh22 g22 w22 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh23 g23 w23 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh24 g24 w24 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh30 g30 w30 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh31 g31 w31 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh32 g32 w32 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh33 g33 w33 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmh34 g34 w34 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* hold need of the demux5 flip-flop: a spare demux5 on a clock of its own, whose DIN
* toggles every 1.01 ns, so each data edge lands 10 ps later against the clock than the
* one before and edges of both signs sweep the hold window
vhck hck_src 0 pulse(0 {vdd} 0.5n 60p 60p 0.44n 1n)
xrhck hck_src hck_in 0 rppd w=4u l=0.5u
xmhck1n hck_mid hck_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmhck1p hck_mid hck_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmhck2n hck hck_mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmhck2p hck hck_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xwhck hck 0 cparasitic c=20f
* Data through four inverters. The loaded clock pin lags them by about 140 ps at tt, so
* the 26 edges span about -215 ps to 40 ps against ck_p.
vhd hd_src 0 pulse(0 {vdd} 2.43n 60p 60p 0.95n 2.02n)
xrhd hd_src hd_in 0 rppd w=4u l=0.5u
xmhd1n hd_1 hd_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmhd1p hd_1 hd_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmhd2n hd_2 hd_1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmhd2p hd_2 hd_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmhd3n hd_3 hd_2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmhd3p hd_3 hd_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmhd4n hdin hd_3 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xmhd4p hdin hd_3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xwhdin hdin 0 cparasitic c=5f
xhold hdin hck 0 hq4 hq3 hq2 hq1 hq0 vdd 0 demux5

* three more dividers started in the unused states 010, 101 and 111 (q0 q1 q2),
* loaded like the main one; the slave node s holds the complement of q. They take a driver
* of their own from the same source, so that DLCK carries only the slice's load.
xlrestart ck_in restart_ck vdd 0 lck_driver
xwrestart restart_ck 0 cparasitic c=30f
xdiv2 restart_ck load2 clk2 vdd 0 div5
xdiv5 restart_ck load5 clk5 vdd 0 div5
xdiv7 restart_ck load7 clk7 vdd 0 div5
xwload2 load2 0 cparasitic c=30f
xwload5 load5 0 cparasitic c=30f
xwload7 load7 0 cparasitic c=30f
xwclk2 clk2 0 cparasitic c=50f
xwclk5 clk5 0 cparasitic c=50f
xwclk7 clk7 0 cparasitic c=50f

.ic v(xdiv.x_f0.s)={vdd} v(xdiv.x_f1.s)={vdd} v(xdiv.x_f2.s)={vdd}
.ic v(xdiv2.x_f0.s)={vdd} v(xdiv2.x_f1.s)=0 v(xdiv2.x_f2.s)={vdd}
.ic v(xdiv5.x_f0.s)=0 v(xdiv5.x_f1.s)={vdd} v(xdiv5.x_f2.s)=0
.ic v(xdiv7.x_f0.s)=0 v(xdiv7.x_f1.s)=0 v(xdiv7.x_f2.s)=0

.control
set num_threads=1
let failures = 0
let half = 0
let recovered = 0

* saved vectors
save dlck load clk200 vdd din0 din1 din2 din3 clk2 clk5 clk7 load2 load5 load7
save w00 w01 w02 w03 w04 w10 w11 w12 w13 w14 w20 w21 w22 w23 w24 w30 w31 w32 w33 w34
save vidm#branch vidv#branch vickm#branch vickv#branch hdin xhold.ck_p xhold.s3
save xdm0.ck_p xdm1.ck_p xdm2.ck_p xdm3.ck_p
save xdm0.mx0 xdm0.mx1 xdm0.mx2 xdm0.mx3 xdm1.mx0 xdm1.mx1 xdm1.mx2 xdm1.mx3
save xdm2.mx0 xdm2.mx1 xdm2.mx2 xdm2.mx3 xdm3.mx0 xdm3.mx1 xdm3.mx2 xdm3.mx3

* run from the legal state 000: words, LOAD, CLK200, delays, currents
tran 20p 30n
let half = v(vdd)[0]/2
let t1 = -1
meas tran t1 when v(dlck)=$&half rise=1
if t1 < 0
  let failures = failures + 1
  let t1 = 0.6n
end

let errors = 0
let checked = 0
let nload = 0
let rise_min = 100
let rise_max = -100
let fall_min = 100
let fall_max = -100
let k = 6
while k <= 26
  let tk = t1 + (k - 1)*1n
  let ts = tk - 0.15n
  meas tran lv find v(load) at=$&ts
  if lv > half
    let nload = nload + 1

    * word bits against DIN sampled before the edges that shifted them in
    foreach j 0 1 2 3
      foreach i 0 1 2 3 4
        let te = t1 + (k - 5 + $i)*1n - 0.4n
        meas tran ve find v(din$j) at=$&te
        let tq = tk + 2.5n
        meas tran vq find v(w$j$i) at=$&tq
        let checked = checked + 1
        if (ve > half) ne (vq > half)
          let errors = errors + 1
        end
      end
    end

    * word timing against CLK200
    let wa = tk - 3.9n
    let wb = tk - 2.0n
    let tr = -1
    meas tran tr when v(clk200)=$&half rise=1 from=$&wa to=$&wb
    let wa = tk - 0.3n
    let wb = tk + 1.2n
    let tf = -1
    meas tran tf when v(clk200)=$&half fall=1 from=$&wa to=$&wb
    if (tr < 0) or (tf < 0)
      let failures = failures + 1
    else
      foreach j 0 1 2 3
        foreach i 0 1 2 3 4
          let tb = tk - 0.3n
          meas tran vb find v(w$j$i) at=$&tb
          let ta = tk + 2.5n
          meas tran va find v(w$j$i) at=$&ta
          if (vb > half) ne (va > half)
            let wa = tk - 0.5n
            let wb = tk + 1.5n
            let tc = -1
            meas tran tc when v(w$j$i)=$&half cross=1 from=$&wa to=$&wb
            if tc < 0
              let failures = failures + 1
            else
              let dr = (tc - tr)*1e9
              let df = (tc - tf)*1e9
              if dr < rise_min
                let rise_min = dr
              end
              if dr > rise_max
                let rise_max = dr
              end
              if df < fall_min
                let fall_min = df
              end
              if df > fall_max
                let fall_max = df
              end
            end
          end
        end
      end
    end
  end
  let k = k + 1
end
if (rise_max < 0) or (nload < 3)
  let failures = failures + 1
end

* division and LOAD width, late in the run
let per = -1
let hi = -1
let lw = -1
let lp = -1
let cr1 = -1
let cr2 = -1
let cf1 = -1
let lr1 = -1
let lr2 = -1
let lf1 = -1
meas tran cr1 when v(clk200)=$&half rise=3
meas tran cr2 when v(clk200)=$&half rise=4
meas tran cf1 when v(clk200)=$&half fall=1 from=$&cr1 to=$&cr2
meas tran lr1 when v(load)=$&half rise=3
meas tran lr2 when v(load)=$&half rise=4
meas tran lf1 when v(load)=$&half fall=1 from=$&lr1 to=$&lr2
let per = (cr2 - cr1)*1e9
let hi = (cf1 - cr1)*1e9
let lp = (lr2 - lr1)*1e9
let lw = (lf1 - lr1)*1e9
let load_ok = 0
if (cr1 < 0) or (cr2 < 0) or (cf1 < 0) or (lr1 < 0) or (lr2 < 0) or (lf1 < 0)
  let failures = failures + 1
end
if (abs(per - 5) < 0.05) and (abs(lp - 5) < 0.05) and (abs(lw - 1) < 0.25)
  let load_ok = 1
end

* supply current of one cell each and clock pin charge per rising edge
let ta = t1 + 9.5n
let tb = t1 + 24.5n
meas tran idm avg i(vidm) from=$&ta to=$&tb
meas tran idv avg i(vidv) from=$&ta to=$&tb
let ta = t1 + 19.7n
let tb = t1 + 20.3n
meas tran qdm integ i(vickm) from=$&ta to=$&tb
meas tran qdv integ i(vickv) from=$&ta to=$&tb
let idm_ua = idm*1e6
let idv_ua = idv*1e6
let cdm = qdm/v(vdd)[0]*1e15
let cdv = qdv/v(vdd)[0]*1e15

echo "clk200_period_ns = $&per"
echo "clk200_high_ns = $&hi"
echo "load_period_ns = $&lp"
echo "load_width_ns = $&lw"
echo "load_ok = $&load_ok"
echo "demux_word_errors = $&errors"
echo "demux_bits_checked = $&checked"
echo "word_delay_min_ns = $&rise_min"
echo "word_delay_max_ns = $&rise_max"
echo "word_after_fall_min_ns = $&fall_min"
echo "word_after_fall_max_ns = $&fall_max"
echo "demux_current_ua = $&idm_ua"
echo "div5_current_ua = $&idv_ua"
echo "demux_clock_pin_ff = $&cdm"
echo "div5_clock_pin_ff = $&cdv"

* restarted dividers: CLK200 must settle to 5 ns and LOAD to one cycle
foreach state 2 5 7
  let c1 = -1
  let c2 = -1
  let l1 = -1
  let l2 = -1
  meas tran c1 when v(clk$state)=$&half rise=2
  meas tran c2 when v(clk$state)=$&half rise=3
  meas tran l1 when v(load$state)=$&half rise=2
  if l1 > 0
    meas tran l2 when v(load$state)=$&half fall=1 from=$&l1
  end
  if (c1 > 0) and (c2 > 0) and (l1 > 0) and (l2 > 0)
    if (abs((c2 - c1)*1e9 - 5) < 0.05) and (abs((l2 - l1)*1e9 - 1) < 0.25)
      let recovered = recovered + 1
    end
  end
end
let recover_ok = 0
if recovered = 3
  let recover_ok = 1
end

echo "recover_ok = $&recover_ok"
echo "recover_states = $&recovered"

* hold need: D edges of the spare demux5 against its clock pin, and whether its first
* flip-flop (s3) still took the value from before the edge
let hold_trials = 26
let hold_delta = vector(26)*0
let hold_kept = vector(26)*0
let hold_rising = vector(26)*0
let k = 0
while k < hold_trials
  let j = k + 3
  let tc = -1
  let td = -1
  meas tran tc when v(xhold.ck_p)=$&half rise=$&j
  if tc > 0
    let wa = tc - 0.4n
    let wb = tc + 0.4n
    meas tran td when v(hdin)=$&half cross=1 from=$&wa to=$&wb
  end
  if (tc < 0) or (td < 0)
    let failures = failures + 1
  else
    let tb = tc - 0.3n
    let tr = tc + 0.5n
    meas tran vold find v(hdin) at=$&tb
    meas tran vtook find v(xhold.s3) at=$&tr
    let hold_delta[$&k] = td - tc
    let hold_kept[$&k] = (vold gt half) eq (vtook gt half)
    let hold_rising[$&k] = vold lt half
  end
  let k = k + 1
end

* For each sign of D edge, the need is the earliest kept edge after the latest taken one.
* Where no edge of a sign was taken, its boundary lies below the sweep and its earliest
* kept edge bounds the need from above. No kept edge after the last taken one fails.
let flop_hold = -1
foreach sign 0 1
  let hold_taken = -1
  let k = 0
  while k < hold_trials
    if (hold_rising[k] = $sign) and (hold_kept[k] = 0) and (hold_delta[k] > hold_taken)
      let hold_taken = hold_delta[k]
    end
    let k = k + 1
  end
  let hold_need = 1
  let k = 0
  while k < hold_trials
    if (hold_rising[k] = $sign) and (hold_kept[k] = 1) and (hold_delta[k] > hold_taken) and (hold_delta[k] < hold_need)
      let hold_need = hold_delta[k]
    end
    let k = k + 1
  end
  if hold_need > 0.5
    let failures = failures + 1
  end
  if hold_need > flop_hold
    let flop_hold = hold_need
  end
end
let flop_hold_ps = flop_hold*1e12

* same-edge transfers from div5 into demux5: earliest change of the D of each word
* flip-flop (mx0 to mx3, steered by LOAD), and of DIN, after the capturing edge at the cell's
* clock pin.
* The window opens 250 ps before that edge, so a launch from a clock that leads it is seen.
* mx4 is left out, because while LOAD is high it follows DIN, a transfer from the retimer that
* the retimer bench holds.
let hold_load = 1
let din_after_clock = 1
let k = 6
while k <= 26
  let tk = t1 + (k - 1)*1n
  foreach j 0 1 2 3
    let wa = tk - 0.2n
    let wb = tk + 0.5n
    let tc = -1
    meas tran tc when v(xdm{$j}.ck_p)=$&half rise=1 from=$&wa to=$&wb
    if tc < 0
      let failures = failures + 1
    else
      let wa = tc - 0.25n
      let wb = tc + 0.75n
      meas tran vhi max v(din$j) from=$&wa to=$&wb
      meas tran vlo min v(din$j) from=$&wa to=$&wb
      if (vhi > half) and (vlo < half)
        let tx = -1
        meas tran tx when v(din$j)=$&half cross=1 from=$&wa to=$&wb
        if tx < 0
          let failures = failures + 1
        else
          if (tx - tc) < din_after_clock
            let din_after_clock = tx - tc
          end
        end
      end
      foreach node mx0 mx1 mx2 mx3
        meas tran vhi max v(xdm{$j}.$node) from=$&wa to=$&wb
        meas tran vlo min v(xdm{$j}.$node) from=$&wa to=$&wb
        if (vhi > half) and (vlo < half)
          let tx = -1
          meas tran tx when v(xdm{$j}.$node)=$&half cross=1 from=$&wa to=$&wb
          if tx < 0
            let failures = failures + 1
          else
            if (tx - tc) < hold_load
              let hold_load = tx - tc
            end
          end
        end
      end
    end
  end
  let k = k + 1
end
if (hold_load > 0.5) or (din_after_clock > 0.5)
  let failures = failures + 1
end
let din_after_clock_ps = din_after_clock*1e12
let hold_load_interval_ps = hold_load*1e12
let hold_load_margin_ps = hold_load_interval_ps - flop_hold_ps

echo "flop_hold_ps = $&flop_hold_ps"
echo "hold_load_interval_ps = $&hold_load_interval_ps"
echo "hold_load_margin_ps = $&hold_load_margin_ps"
echo "din_after_clock_ps = $&din_after_clock_ps"
echo "measure_failures = $&failures"

* The figures above read as a pass when nothing was checked, so a failure voids the run.
if failures > 0
  echo "demux: a measurement failed, no word bit changed or fewer than three words were checked"
  quit 1
end
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
.end
