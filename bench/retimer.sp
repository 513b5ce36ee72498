* Kudra retimer testbench: two sampler pairs, retimer, four demux5 and div5
* Cells and corner models are supplied by the sign-off tool.

vsup vdd 0 {vdd}
iref vdd iref 50u

* Four clock phases at 1 GHz from 50 ohm sources into the interpolator's own output stages:
* sck_driver for the sampler clocks, lck_driver for the logic clocks, with the slice's wire loads.
* In the slice one converter output feeds both stages of a phase. Here each logic clock has a
* source of its own, which the control block moves so that the logic clock's pin rises exactly
* lag_ps after its sampler clock's pin, the longest lag that the pi bench allows.
.csparam lag_stated = {lag_ps}
vdsck dsck_src 0 pulse(0 {vdd} 0.5n 60p 60p 0.44n 1n)
vesck esck_src 0 pulse(0 {vdd} 0.75n 60p 60p 0.44n 1n)
vdsckb dsckb_src 0 pulse(0 {vdd} 1.0n 60p 60p 0.44n 1n)
vesckb esckb_src 0 pulse(0 {vdd} 1.25n 60p 60p 0.44n 1n)
vdlck dlck_src 0 pulse(0 {vdd} 0.56n 60p 60p 0.44n 1n)
velck elck_src 0 pulse(0 {vdd} 0.81n 60p 60p 0.44n 1n)
vdlckb dlckb_src 0 pulse(0 {vdd} 1.06n 60p 60p 0.44n 1n)
velckb elckb_src 0 pulse(0 {vdd} 1.31n 60p 60p 0.44n 1n)
xrdsck dsck_src dsck_in 0 rppd w=4u l=0.5u
xresck esck_src esck_in 0 rppd w=4u l=0.5u
xrdsckb dsckb_src dsckb_in 0 rppd w=4u l=0.5u
xresckb esckb_src esckb_in 0 rppd w=4u l=0.5u
xrdlck dlck_src dlck_in 0 rppd w=4u l=0.5u
xrelck elck_src elck_in 0 rppd w=4u l=0.5u
xrdlckb dlckb_src dlckb_in 0 rppd w=4u l=0.5u
xrelckb elckb_src elckb_in 0 rppd w=4u l=0.5u
xsdsck dsck_in dsck vdd 0 sck_driver
xsesck esck_in esck vdd 0 sck_driver
xsdsckb dsckb_in dsckb vdd 0 sck_driver
xsesckb esckb_in esckb vdd 0 sck_driver
xldlck dlck_in dlck vdd 0 lck_driver
xlelck elck_in elck vdd 0 lck_driver
xldlckb dlckb_in dlckb vdd 0 lck_driver
xlelckb elckb_in elckb vdd 0 lck_driver
xwdsck dsck 0 cparasitic c=10f
xwdsckb dsckb 0 cparasitic c=10f
xwesck esck 0 cparasitic c=10f
xwesckb esckb 0 cparasitic c=10f
xwdlck dlck 0 cparasitic c=30f
xwdlckb dlckb 0 cparasitic c=10f
xwelck elck 0 cparasitic c=30f
xwelckb elckb 0 cparasitic c=10f
* ELCK dummy as in the slice: five clock-pin inverter gates in place of the demux5 and div5 pins
xdummy_n 0 elck 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=5
xdummy_p vdd elck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=5

* front end as in the slice, with CAL asserted as in the sampler bench
xbias iref vbn vcm vdd 0 bias
xterm rxp rxn ctlep ctlen vcm cal vdd 0 rx_term
xctle ctlep ctlen inp inn vbn vdd 0 ctle
xwctlep ctlep 0 cparasitic c=5f
xwctlen ctlen 0 cparasitic c=5f
xwinp inp 0 cparasitic c=20f
xwinn inn 0 cparasitic c=20f
vcalset calset 0 {vdd}
xcal calset cal 0 control_held
vfar far 0 {vdd/2}
rfarp far rxp 50
rfarn far rxn 50
cpadp rxp 0 200f
cpadn rxn 0 200f

* Differential test currents into the CTLE outputs, as in the sampler bench. Each pattern is
* written as half the differential at the pins in volts, and m, set to 2 / transimpedance once
* the operating point has given it, turns it into current.
* Case A: 1 mV differential, each sampler sees the opposite sign from its previous decision.
* Case B from 22.55 ns: 200 mV differential, a fixed 64-slot pattern.
* Slots are 250 ps wide, centred on 0.71 ns + k x 250 ps, which lies between the first
* sampling instant at the fast corner (about 0.64 ns, clock edge and aperture) and at the slow
* corner (about 0.78 ns). The CTLE output follows a step within about 60 ps, so a slot that
* ended at the slow corner's instant handed its sampler the next slot's sign.
iap inn inp pwl(0 0.5m 0.605n 0.5m 1.065n 0.5m 1.105n -0.5m 1.315n -0.5m 1.355n 0.5m 1.565n 0.5m
+ 1.605n -0.5m 2.065n -0.5m 2.105n 0.5m 2.315n 0.5m 2.355n -0.5m 2.565n -0.5m 2.605n 0.5m
+ 3.065n 0.5m 3.105n -0.5m 3.315n -0.5m 3.355n 0.5m 3.565n 0.5m 3.605n -0.5m 4.065n -0.5m
+ 4.105n 0.5m 4.315n 0.5m 4.355n -0.5m 4.565n -0.5m 4.605n 0.5m 5.065n 0.5m 5.105n -0.5m
+ 5.315n -0.5m 5.355n 0.5m 5.565n 0.5m 5.605n -0.5m 6.065n -0.5m 6.105n 0.5m 6.315n 0.5m
+ 6.355n -0.5m 6.565n -0.5m 6.605n 0.5m 7.065n 0.5m 7.105n -0.5m 7.315n -0.5m 7.355n 0.5m
+ 7.565n 0.5m 7.605n -0.5m 8.065n -0.5m 8.105n 0.5m 8.315n 0.5m 8.355n -0.5m 8.565n -0.5m
+ 8.605n 0.5m 9.065n 0.5m 9.105n -0.5m 9.315n -0.5m 9.355n 0.5m 9.565n 0.5m 9.605n -0.5m
+ 10.065n -0.5m 10.105n 0.5m 10.315n 0.5m 10.355n -0.5m 10.565n -0.5m 10.605n 0.5m 11.065n 0.5m
+ 11.105n -0.5m 11.315n -0.5m 11.355n 0.5m 11.565n 0.5m 11.605n -0.5m 12.065n -0.5m 12.105n 0.5m
+ 12.315n 0.5m 12.355n -0.5m 12.565n -0.5m 12.605n 0.5m 13.065n 0.5m 13.105n -0.5m 13.315n -0.5m
+ 13.355n 0.5m 13.565n 0.5m 13.605n -0.5m 14.065n -0.5m 14.105n 0.5m 14.315n 0.5m 14.355n -0.5m
+ 14.565n -0.5m 14.605n 0.5m 15.065n 0.5m 15.105n -0.5m 15.315n -0.5m 15.355n 0.5m 15.565n 0.5m
+ 15.605n -0.5m 16.065n -0.5m 16.105n 0.5m 16.315n 0.5m 16.355n -0.5m 16.565n -0.5m 16.605n 0.5m
+ 17.065n 0.5m 17.105n -0.5m 17.315n -0.5m 17.355n 0.5m 17.565n 0.5m 17.605n -0.5m 18.065n -0.5m
+ 18.105n 0.5m 18.315n 0.5m 18.355n -0.5m 18.565n -0.5m 18.605n 0.5m 19.065n 0.5m 19.105n -0.5m
+ 19.315n -0.5m 19.355n 0.5m 19.565n 0.5m 19.605n -0.5m 20.065n -0.5m 20.105n 0.5m 20.315n 0.5m
+ 20.355n -0.5m 20.565n -0.5m 20.605n 0.5m 21.065n 0.5m 21.105n -0.5m 21.315n -0.5m 21.355n 0.5m
+ 21.565n 0.5m 21.605n -0.5m 22.065n -0.5m 22.105n 0.5m 22.315n 0.5m 22.355n -0.5m 22.565n -0.5m
+ 22.605n 0.5m) m=1
ibp inn inp pwl(0 0 22.565n 0 22.605n 0.1 22.815n 0.1 22.855n -0.1 23.065n -0.1 23.105n 0.1
+ 23.565n 0.1 23.605n -0.1 24.065n -0.1 24.105n 0.1 24.315n 0.1 24.355n -0.1 24.565n -0.1
+ 24.605n 0.1 25.315n 0.1 25.355n -0.1 26.065n -0.1 26.105n 0.1 26.565n 0.1 26.605n -0.1
+ 26.815n -0.1 26.855n 0.1 27.065n 0.1 27.105n -0.1 27.315n -0.1 27.355n 0.1 27.815n 0.1
+ 27.855n -0.1 28.565n -0.1 28.605n 0.1 28.815n 0.1 28.855n -0.1 29.315n -0.1 29.355n 0.1
+ 30.315n 0.1 30.355n -0.1 30.565n -0.1 30.605n 0.1 31.065n 0.1 31.105n -0.1 31.315n -0.1
+ 31.355n 0.1 31.565n 0.1 31.605n -0.1 32.315n -0.1 32.355n 0.1 32.565n 0.1 32.605n -0.1
+ 32.815n -0.1 32.855n 0.1 33.315n 0.1 33.355n -0.1 33.815n -0.1 33.855n 0.1 34.565n 0.1
+ 34.605n -0.1 35.065n -0.1 35.105n 0.1 35.315n 0.1 35.355n -0.1 35.565n -0.1 35.605n 0.1
+ 35.815n 0.1 35.855n -0.1 36.065n -0.1 36.105n 0.1 36.315n 0.1 36.355n -0.1 36.815n -0.1
+ 36.855n 0.1 37.065n 0.1 37.105n -0.1 37.565n -0.1 37.605n 0.1) m=1

* samplers, trims held at code 0 through their routes
vtrim trimset 0 dc 0
xtrim0 trimset trim0 0 control_held
xtrim1 trimset trim1 0 control_held
xtrim2 trimset trim2 0 control_held
xtrim3 trimset trim3 0 control_held
xtrim4 trimset trim4 0 control_held
xtrim5 trimset trim5 0 control_held
xtrim6 trimset trim6 0 control_held
xtrim7 trimset trim7 0 control_held
xtrim8 trimset trim8 0 control_held
xtrim9 trimset trim9 0 control_held
xtrim10 trimset trim10 0 control_held
xtrim11 trimset trim11 0 control_held
xtrim12 trimset trim12 0 control_held
xtrim13 trimset trim13 0 control_held
xtrim14 trimset trim14 0 control_held
xtrim15 trimset trim15 0 control_held
xtrim16 trimset trim16 0 control_held
xtrim17 trimset trim17 0 control_held
xtrim18 trimset trim18 0 control_held
xtrim19 trimset trim19 0 control_held
xtrim20 trimset trim20 0 control_held
xtrim21 trimset trim21 0 control_held
xtrim22 trimset trim22 0 control_held
xtrim23 trimset trim23 0 control_held
xtrim24 trimset trim24 0 control_held
xtrim25 trimset trim25 0 control_held
xtrim26 trimset trim26 0 control_held
xtrim27 trimset trim27 0 control_held
xhalf0 inp inn dsck esck trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ trim7 trim8 trim9 trim10 trim11 trim12 trim13 d0 d0b e0 e0b vdd 0 sampler_pair
xhalf1 inp inn dsckb esckb trim14 trim15 trim16 trim17 trim18 trim19 trim20
+ trim21 trim22 trim23 trim24 trim25 trim26 trim27 d1 d1b e1 e1b vdd 0 sampler_pair
xwd0 d0 0 cparasitic c=5f
xwd1 d1 0 cparasitic c=5f
xwe0 e0 0 cparasitic c=5f
xwe1 e1 0 cparasitic c=5f

* retimer with ammeters on its supply and clock pins
virt vdd vdd_rt 0
vpdl dlck dlck_rt 0
vpdlb dlckb dlckb_rt 0
vpel elck elck_rt 0
vpelb elckb elckb_rt 0
xrt d0 e0 d1 e1 dlck_rt dlckb_rt elck_rt elckb_rt rd0 re0 rd1 re1 vdd_rt 0 retimer
xwrd0 rd0 0 cparasitic c=5f
xwre0 re0 0 cparasitic c=5f
xwrd1 rd1 0 cparasitic c=5f
xwre1 re1 0 cparasitic c=5f

* demultiplexers and divider
xdmd0 rd0 dlck load data8 data6 data4 data2 data0 vdd 0 demux5
xdmd1 rd1 dlck load data9 data7 data5 data3 data1 vdd 0 demux5
xdme0 re0 dlck load edge8 edge6 edge4 edge2 edge0 vdd 0 demux5
xdme1 re1 dlck load edge9 edge7 edge5 edge3 edge1 vdd 0 demux5
xdiv dlck load clk200 vdd 0 div5
xwload load 0 cparasitic c=10f
xwclk200 clk200 0 cparasitic c=40f
xmc2n c200_in clk200 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmc2p c200_in clk200 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* word outputs into the logic over about 10 fF of wire
xwdata0 data0 0 cparasitic c=10f
xwdata1 data1 0 cparasitic c=10f
xwdata2 data2 0 cparasitic c=10f
xwdata3 data3 0 cparasitic c=10f
xwdata4 data4 0 cparasitic c=10f
xwdata5 data5 0 cparasitic c=10f
xwdata6 data6 0 cparasitic c=10f
xwdata7 data7 0 cparasitic c=10f
xwdata8 data8 0 cparasitic c=10f
xwdata9 data9 0 cparasitic c=10f
xwedge0 edge0 0 cparasitic c=10f
xwedge1 edge1 0 cparasitic c=10f
xwedge2 edge2 0 cparasitic c=10f
xwedge3 edge3 0 cparasitic c=10f
xwedge4 edge4 0 cparasitic c=10f
xwedge5 edge5 0 cparasitic c=10f
xwedge6 edge6 0 cparasitic c=10f
xwedge7 edge7 0 cparasitic c=10f
xwedge8 edge8 0 cparasitic c=10f
xwedge9 edge9 0 cparasitic c=10f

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

* Hold need of the retimer's first capture, delay stage included: a spare retimer with all four
* clock pins on one logic clock driver, and D0 (flip-flop on DLCK) and D1 (latch closing on
* DLCKB) on one data line. It starts 150 ps earlier than the demux5's and takes 36 edges, which
* lie from about -360 to 0 ps against the flip-flop's clock pin at ff and -500 to -140 ps at ss.
vrck rck_src 0 pulse(0 {vdd} 0.5n 60p 60p 0.44n 1n)
xrrck rck_src rck_in 0 rppd w=4u l=0.5u
xlrck rck_in rck vdd 0 lck_driver
xwrck rck 0 cparasitic c=30f
vrd rd_src 0 pulse(0 {vdd} 2.28n 60p 60p 0.95n 2.02n)
xrrd rd_src rd_in 0 rppd w=4u l=0.5u
xmrd1n rd_1 rd_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmrd1p rd_1 rd_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmrd2n rd_2 rd_1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmrd2p rd_2 rd_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmrd3n rd_3 rd_2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmrd3p rd_3 rd_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmrd4n rdin rd_3 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xmrd4p rdin rd_3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xwrdin rdin 0 cparasitic c=5f
xspare rdin 0 rdin 0 rck rck rck rck sq0 sq1 sq2 sq3 vdd 0 retimer

.control
set num_threads=1
let current = 0
let scale = 0
let ctle_offset = 0
let input_cm = 0
let transimpedance = 0
let high = 0
let half = 0
let failures = 0
let lag = 0
let lag_worst = 0
let lags = vector(4)
set sampler_clocks = ( dsck esck dsckb esckb )
set logic_clocks = ( dlck elck dlckb elckb )

* CTLE output at rest, then at case A's first level (200 uA) for the transimpedance. The two
* points are one sweep, so the second starts from the first instead of its own gmin stepping.
dc iap 0 200u 200u
let ctle_offset = v(inp)[0] - v(inn)[0]
let input_cm = (v(inp)[0] + v(inn)[0]) / 2
let transimpedance = (v(inp)[1] - v(inn)[1] - ctle_offset) / 200e-6
let high = v(vdd)[0]
destroy all
if transimpedance lt 50
  echo "retimer: 200 uA into the CTLE outputs moves the pins by too little"
  quit 1
end
let scale = 2 / transimpedance
alter @iap[m] = $&scale
alter @ibp[m] = $&scale

* saved vectors
save dsck esck dsckb esckb dlck elck dlckb elckb dlck_src elck_src dlckb_src elckb_src vdd
save d0 e0 d1 e1 rd0 re0 rd1 re1 load @iap[current] @ibp[current]
save data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
save edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9
save xrt.d0a xrt.e0a xrt.d1a xrt.e1a xrt.d0d xrt.e0d xrt.d1d xrt.e1d
save xrt.dlck_p xrt.elck_p xrt.dlckb_p xrt.elckb_p virt#branch vpdl#branch vpdlb#branch vpel#branch vpelb#branch
save hdin rdin xhold.ck_p xhold.s3 xspare.dlck_p xspare.dlckb_p xspare.d0a xspare.d1a
save xdmd0.ck_p xdmd1.ck_p xdme0.ck_p xdme1.ck_p
save xdmd0.mx0 xdmd0.mx1 xdmd0.mx2 xdmd0.mx3 xdmd0.mx4 xdmd1.mx0 xdmd1.mx1 xdmd1.mx2 xdmd1.mx3 xdmd1.mx4
save xdme0.mx0 xdme0.mx1 xdme0.mx2 xdme0.mx3 xdme0.mx4 xdme1.mx0 xdme1.mx1 xdme1.mx2 xdme1.mx3 xdme1.mx4

* Logic clock timing: the run stops at 2.2 ns and at 5.2 ns, where no logic clock source is in
* an edge, reads each lag at the pins and moves each logic clock's source by its error before it
* goes on. The first edges come from the operating point and lag up to 3 ps differently from the
* later ones, so the second stop corrects again from the fourth. The sources' 60 ps edges cross
* half the supply 30 ps after they start.
let half = high/2
stop when time > 2.2n
tran 20p 42n
foreach edge 1 4
  let i = 1
  while i <= 4
    set sampler_clock = $sampler_clocks[$&i]
    set logic_clock = $logic_clocks[$&i]
    let ts = -1
    let tl = -1
    let tsource = -1
    meas tran ts when v($sampler_clock)=$&half rise=$edge
    if ts > 0
      meas tran tl when v($logic_clock)=$&half rise=1 from=$&ts
      meas tran tsource when v({$logic_clock}_src)=$&half rise=$edge
    end
    if (ts < 0) or (tl < 0) or (tsource < 0)
      echo "retimer: no rising edge $edge of $sampler_clock or of $logic_clock after it before the stop"
      quit 1
    end
    let start = tsource - 30p - ($edge - 1)*1n + lag_stated*1p - (tl - ts)
    alter v$logic_clock pulse = [ 0 $&high $&start 60p 60p 0.44n 1n ]
    let i = i + 1
  end
  delete all
  if $edge = 1
    stop when time > 5.2n
  end
  resume
end

* Every fifth sampler clock rise from the sixth, and the logic clock rise that follows it. A lag
* more than 2 ps from the stated one stops the deck, since every figure below depends on it.
let i = 1
while i <= 4
  set sampler_clock = $sampler_clocks[$&i]
  set logic_clock = $logic_clocks[$&i]
  let n = 6
  while n <= 36
    let ts = -1
    let tl = -1
    meas tran ts when v($sampler_clock)=$&half rise=$&n
    if ts > 0
      let wb = ts + 0.9n
      meas tran tl when v($logic_clock)=$&half rise=1 from=$&ts to=$&wb
    end
    if (ts < 0) or (tl < 0)
      echo "retimer: $sampler_clock rise $&n or the $logic_clock rise after it is missing"
      quit 1
    end
    let lag = (tl - ts)*1e12
    if abs(lag - lag_stated) > abs(lag_worst)
      let lag_worst = lag - lag_stated
    end
    if n = 6
      let index = i - 1
      let lags[$&index] = lag
    end
    let n = n + 5
  end
  let i = i + 1
end
let report = lags[0]
echo "lag_dlck_ps = $&report"
let report = lags[1]
echo "lag_elck_ps = $&report"
let report = lags[2]
echo "lag_dlckb_ps = $&report"
let report = lags[3]
echo "lag_elckb_ps = $&report"
echo "lag_error_ps = $&lag_worst"
if abs(lag_worst) > 2
  echo "retimer: a logic clock lags its sampler clock by $&lag_worst ps more than lag_ps at its pins"
  quit 1
end

* first sampling edge of half 0, and the first DLCK edge as the moved source places it
let ts1 = -1
let tl1 = -1
meas tran ts1 when v(dsck)=$&half rise=1
meas tran tl1 when v(dlck)=$&half rise=6
if (ts1 < 0) or (tl1 < 0)
  let failures = failures + 1
  let ts1 = 0.64n
  let tl1 = 5.8n
end
let tl1 = tl1 - 5n

* words: DATA[k] is the sample at slot 2k of the word, EDGE[k] at slot 2k + 1,
* with D0 of the word taken at DLCK edge L - 7 when the word loads at edge L.
* Each word bit is compared with the decision its sampler held just before its next
* clock edge (retimer_errors), and each decision with the sign of the test current at
* the centre of the slot it sampled (decision_errors, and large_decision_errors for case B
* alone).
let errors = 0
let decision_errors = 0
let large_decision_errors = 0
let checked = 0
let k = 10
while k <= 38
  let tk = tl1 + (k - 1)*1n
  let ts = tk - 0.15n
  meas tran lv find v(load) at=$&ts
  if lv > half
    let tq = tk + 2.5n
    foreach b 0 1 2 3 4 5 6 7 8 9
      let odd = $b - 2*floor($b/2)
      if odd = 0
        set dnode = d0
        set enode = e0
      else
        set dnode = d1
        set enode = e1
      end
      let ta = ts1 + (k - 8)*1n + $b*0.5n
      let td = 0.71n + 0.25n*floor((ta - 0.66n)/0.25n + 0.5)
      let te = td + 0.25n
      let thd = ta + 0.95n
      let the = ta + 1.2n
      let iad = -9
      let ibd = -9
      let iae = -9
      let ibe = -9
      let vsd = -9
      let vse = -9
      let vqd = -9
      let vqe = -9
      meas tran iad find @iap[current] at=$&td
      meas tran ibd find @ibp[current] at=$&td
      meas tran iae find @iap[current] at=$&te
      meas tran ibe find @ibp[current] at=$&te
      meas tran vsd find v($dnode) at=$&thd
      meas tran vse find v($enode) at=$&the
      meas tran vqd find v(data$b) at=$&tq
      meas tran vqe find v(edge$b) at=$&tq
      if (iad < -1) or (ibd < -1) or (iae < -1) or (ibe < -1) or (vsd < -1) or (vse < -1) or (vqd < -1) or (vqe < -1)
        let failures = failures + 1
      end
      let checked = checked + 2
      if (vsd > half) ne (vqd > half)
        let errors = errors + 1
      end
      if (vse > half) ne (vqe > half)
        let errors = errors + 1
      end
      if (iad + ibd gt 0) ne (vsd > half)
        let decision_errors = decision_errors + 1
        if td > 22.65n
          let large_decision_errors = large_decision_errors + 1
        end
      end
      if (iae + ibe gt 0) ne (vse > half)
        let decision_errors = decision_errors + 1
        if te > 22.65n
          let large_decision_errors = large_decision_errors + 1
        end
      end
    end
  end
  let k = k + 1
end
if checked < 100
  let failures = failures + 1
end

* setup at every DLCK capture that launches RD0 to RE1: last change of each D before the edge.
* The sampler outputs reach their first capture behind a delay stage, which the first capture's
* own figures below hold.
let slack = 1
let node_slack = vector(4)
let node_slack = node_slack*0 + 1
let k = 8
while k <= 40
  let tk = tl1 + (k - 1)*1n
  let wa = tk - 0.97n
  let wb = tk + 0.03n
  let ni = 0
  foreach node xrt.d0a xrt.e0a xrt.d1a xrt.e1a
    meas tran vb find v($node) at=$&wa
    meas tran va find v($node) at=$&wb
    if (vb > half) ne (va > half)
      let tc = -1
      meas tran tc when v($node)=$&half cross=LAST from=$&wa to=$&wb
      if tc < 0
        let failures = failures + 1
      else
        if (tk - tc) < slack
          let slack = tk - tc
        end
        if (tk - tc) < node_slack[ni]
          let node_slack[$&ni] = tk - tc
        end
      end
    end
    let ni = ni + 1
  end
  let k = k + 1
end
let slack_ps = slack*1e12
let node_ps = node_slack*1e12
let sd0a = node_ps[0]
let se0a = node_ps[1]
let sd1a = node_ps[2]
let se1a = node_ps[3]

* retimer supply current and clock pin charge per rising edge
let ta = tl1 + 9.5n
let tb = tl1 + 39.5n
meas tran irt avg i(virt) from=$&ta to=$&tb
let irt_ua = irt*1e6
let ta = tl1 + 19.8n
let tb = tl1 + 20.4n
meas tran qdl integ i(vpdl) from=$&ta to=$&tb
let ta = tl1 + 20.3n
let tb = tl1 + 20.9n
meas tran qdlb integ i(vpdlb) from=$&ta to=$&tb
let ta = tl1 + 20.05n
let tb = tl1 + 20.65n
meas tran qel integ i(vpel) from=$&ta to=$&tb
let ta = tl1 + 20.55n
let tb = tl1 + 21.15n
meas tran qelb integ i(vpelb) from=$&ta to=$&tb
let cdl = qdl/v(vdd)[0]*1e15
let cdlb = qdlb/v(vdd)[0]*1e15
let cel = qel/v(vdd)[0]*1e15
let celb = qelb/v(vdd)[0]*1e15

* Hold needs of the demux5 flip-flop, the retimer's flip-flop and its latch: D edges of each
* spare against its clock pin, and whether the element still took the value from before the
* edge. The flip-flops are read 500 ps after the edge, the latch 300 ps after, while it is opaque.
set need_pins = ( xhold.ck_p xspare.dlck_p xspare.dlckb_p )
set need_inputs = ( hdin rdin rdin )
set need_outputs = ( xhold.s3 xspare.d0a xspare.d1a )
let need_reads = vector(3)
let need_reads[0] = 0.5n
let need_reads[1] = 0.5n
let need_reads[2] = 0.3n
let need_trials = vector(3)
let need_trials[0] = 26
let need_trials[1] = 36
let need_trials[2] = 36
let needs = vector(3)
let element = 1
while element <= 3
  set need_pin = $need_pins[$&element]
  set need_input = $need_inputs[$&element]
  set need_output = $need_outputs[$&element]
  let index = element - 1
  let read = need_reads[index]
  let hold_trials = need_trials[index]
  let hold_delta = vector(36)*0
  let hold_kept = vector(36)*0
  let hold_rising = vector(36)*0
  let k = 0
  while k < hold_trials
    let j = k + 3
    let tc = -1
    let td = -1
    meas tran tc when v($need_pin)=$&half rise=$&j
    if tc > 0
      let wa = tc - 0.5n
      let wb = tc + 0.5n
      meas tran td when v($need_input)=$&half cross=1 from=$&wa to=$&wb
    end
    if (tc < 0) or (td < 0)
      let failures = failures + 1
    else
      let tb = tc - 0.3n
      let tr = tc + read
      meas tran vold find v($need_input) at=$&tb
      meas tran vtook find v($need_output) at=$&tr
      let hold_delta[$&k] = td - tc
      let hold_kept[$&k] = (vold gt half) eq (vtook gt half)
      let hold_rising[$&k] = vold lt half
    end
    let k = k + 1
  end

  * For each sign of D edge, the need is the earliest kept edge after the latest taken one.
  * Where no edge of a sign was taken, its boundary lies below the sweep and its earliest
  * kept edge bounds the need from above. No kept edge after the last taken one fails.
  let need = -1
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
    if hold_need > need
      let need = hold_need
    end
  end
  let needs[$&index] = need
  let element = element + 1
end
let flop_hold = needs[0]
let flop_hold_ps = flop_hold*1e12
let retimer_flop_hold_ps = needs[1]*1e12
let retimer_latch_hold_ps = needs[2]*1e12

* First capture in the retimer: each sampler output against the edge at its element's clock pin
* (the flip-flops of D0 and E0, the latches of D1 and E1). Hold is the earliest change of the
* sampler output after the edge, against the need of delay stage and element together. Setup is
* taken at the element's own D, behind the delay stage: its change after one edge, which the next
* edge captures. Either input changes once a cycle, and at ff the element's D can change within
* a few ps of the edge, so the change is found in the same window as for hold.
set capture_inputs = ( d0 e0 d1 e1 )
set capture_delayed = ( xrt.d0d xrt.e0d xrt.d1d xrt.e1d )
set capture_pins = ( xrt.dlck_p xrt.elck_p xrt.dlckb_p xrt.elckb_p )
let capture_hold = vector(4)*0 + 1
let capture_setup = vector(4)*0 + 1
let stream = 1
while stream <= 4
  set capture_input = $capture_inputs[$&stream]
  set capture_element = $capture_delayed[$&stream]
  set capture_pin = $capture_pins[$&stream]
  let index = stream - 1
  let launched = -1
  let k = 8
  while k <= 40
    let wa = tl1 + (k - 1)*1n + index*0.25n - 0.2n
    let wb = wa + 0.7n
    let tc = -1
    meas tran tc when v($capture_pin)=$&half rise=1 from=$&wa to=$&wb
    if tc < 0
      let failures = failures + 1
    else
      if launched > 0
        if (tc - launched) < capture_setup[index]
          let capture_setup[$&index] = tc - launched
        end
      end
      let launched = -1
      let wa = tc - 0.25n
      let wb = tc + 0.75n
      meas tran vhi max v($capture_input) from=$&wa to=$&wb
      meas tran vlo min v($capture_input) from=$&wa to=$&wb
      if (vhi > half) and (vlo < half)
        let tx = -1
        meas tran tx when v($capture_input)=$&half cross=1 from=$&wa to=$&wb
        if tx < 0
          let failures = failures + 1
        else
          if (tx - tc) < capture_hold[index]
            let capture_hold[$&index] = tx - tc
          end
        end
      end
      meas tran vhi max v($capture_element) from=$&wa to=$&wb
      meas tran vlo min v($capture_element) from=$&wa to=$&wb
      if (vhi > half) and (vlo < half)
        meas tran launched when v($capture_element)=$&half cross=1 from=$&wa to=$&wb
        if launched < 0
          let failures = failures + 1
        end
      end
    end
    let k = k + 1
  end
  if (capture_hold[index] > 0.5) or (capture_setup[index] > 0.5)
    let failures = failures + 1
  end
  let stream = stream + 1
end
let capture_hold_ps = capture_hold*1e12
let capture_setup_ps = capture_setup*1e12
let element_needs = vector(4)
let element_needs[0] = retimer_flop_hold_ps
let element_needs[1] = retimer_flop_hold_ps
let element_needs[2] = retimer_latch_hold_ps
let element_needs[3] = retimer_latch_hold_ps
let hold_sampler_ps = capture_hold_ps - element_needs
let hold_sampler_margin_ps = vecmin(hold_sampler_ps)
let setup_sampler_ps = vecmin(capture_setup_ps)

* same-edge transfers into demux5: earliest change of DIN (the retimer's output at the
* first shift flip-flop) and of mx0 to mx4 (the word flip-flops' D, steered by LOAD from
* div5) after the capturing edge at the cell's clock pin. The window opens 250 ps before
* that edge, so a launch from a clock that leads it is seen.
let hold_retimer = 1
let hold_load = 1
let k = 8
while k <= 40
  let tk = tl1 + (k - 1)*1n
  let ci = 0
  foreach cell xdmd0 xdmd1 xdme0 xdme1
    let wa = tk - 0.2n
    let wb = tk + 0.5n
    let tc = -1
    meas tran tc when v({$cell}.ck_p)=$&half rise=1 from=$&wa to=$&wb
    if tc < 0
      let failures = failures + 1
    else
      let wa = tc - 0.25n
      let wb = tc + 0.75n
      let di = 0
      foreach din rd0 rd1 re0 re1
        if di = ci
          meas tran vhi max v($din) from=$&wa to=$&wb
          meas tran vlo min v($din) from=$&wa to=$&wb
          if (vhi > half) and (vlo < half)
            let tx = -1
            meas tran tx when v($din)=$&half cross=1 from=$&wa to=$&wb
            if tx < 0
              let failures = failures + 1
            else
              if (tx - tc) < hold_retimer
                let hold_retimer = tx - tc
              end
            end
          end
        end
        let di = di + 1
      end
      foreach node mx0 mx1 mx2 mx3 mx4
        meas tran vhi max v({$cell}.$node) from=$&wa to=$&wb
        meas tran vlo min v({$cell}.$node) from=$&wa to=$&wb
        if (vhi > half) and (vlo < half)
          let tx = -1
          meas tran tx when v({$cell}.$node)=$&half cross=1 from=$&wa to=$&wb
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
    let ci = ci + 1
  end
  let k = k + 1
end
if (hold_retimer > 0.5) or (hold_load > 0.5)
  let failures = failures + 1
end
let hold_retimer_interval_ps = hold_retimer*1e12
let hold_retimer_margin_ps = hold_retimer_interval_ps - flop_hold_ps
let hold_load_interval_ps = hold_load*1e12
let hold_load_margin_ps = hold_load_interval_ps - flop_hold_ps

echo "retimer_errors = $&errors"
echo "bits_checked = $&checked"
echo "decision_errors = $&decision_errors"
echo "large_decision_errors = $&large_decision_errors"
echo "setup_slack_ps = $&slack_ps"
echo "setup_d0a_ps = $&sd0a"
echo "setup_e0a_ps = $&se0a"
echo "setup_d1a_ps = $&sd1a"
echo "setup_e1a_ps = $&se1a"
echo "retimer_current_ua = $&irt_ua"
echo "retimer_dlck_pin_ff = $&cdl"
echo "retimer_dlckb_pin_ff = $&cdlb"
echo "retimer_elck_pin_ff = $&cel"
echo "retimer_elckb_pin_ff = $&celb"
echo "flop_hold_ps = $&flop_hold_ps"
echo "hold_retimer_interval_ps = $&hold_retimer_interval_ps"
echo "hold_retimer_margin_ps = $&hold_retimer_margin_ps"
echo "hold_load_interval_ps = $&hold_load_interval_ps"
echo "hold_load_margin_ps = $&hold_load_margin_ps"
echo "retimer_flop_hold_ps = $&retimer_flop_hold_ps"
echo "retimer_latch_hold_ps = $&retimer_latch_hold_ps"
let report = capture_hold_ps[0]
echo "hold_sampler_d0_interval_ps = $&report"
let report = capture_hold_ps[1]
echo "hold_sampler_e0_interval_ps = $&report"
let report = capture_hold_ps[2]
echo "hold_sampler_d1_interval_ps = $&report"
let report = capture_hold_ps[3]
echo "hold_sampler_e1_interval_ps = $&report"
let report = hold_sampler_ps[0]
echo "hold_sampler_d0_ps = $&report"
let report = hold_sampler_ps[1]
echo "hold_sampler_e0_ps = $&report"
let report = hold_sampler_ps[2]
echo "hold_sampler_d1_ps = $&report"
let report = hold_sampler_ps[3]
echo "hold_sampler_e1_ps = $&report"
echo "hold_sampler_margin_ps = $&hold_sampler_margin_ps"
let report = capture_setup_ps[0]
echo "setup_sampler_d0_ps = $&report"
let report = capture_setup_ps[1]
echo "setup_sampler_e0_ps = $&report"
let report = capture_setup_ps[2]
echo "setup_sampler_d1_ps = $&report"
let report = capture_setup_ps[3]
echo "setup_sampler_e1_ps = $&report"
echo "setup_sampler_ps = $&setup_sampler_ps"
echo "measure_failures = $&failures"
let report = ctle_offset * 1000
echo "ctle_offset_mv = $&report"
let report = input_cm
echo "input_cm_v = $&report"
let report = transimpedance
echo "transimpedance_ohm = $&report"

* The figures above read as a pass when nothing was checked, so a failure voids the run.
if failures > 0
  echo "retimer: a measurement failed or fewer than 100 bits were checked"
  quit 1
end
shell tclsh $ROOT/bench/cpu_time.tcl
.endc
.end
