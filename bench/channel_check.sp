* Kudra channel ladder pulse and loss run
.include ../spice/channel.sp

* Differential one-UI pulse behind 50 ohm legs, 100 ps linear ramps centred at 1.0 and 1.5 ns
vcm cm 0 0.8
vsrcp srcp cm dc 0 ac 0.5 pwl(0 0 0.95n 0 1.05n 0.1 1.45n 0.1 1.55n 0)
vsrcn srcn cm dc 0 ac -0.5 pwl(0 0 0.95n 0 1.05n -0.1 1.45n -0.1 1.55n 0)
rsrcp srcp inp 50
rsrcn srcn inn 50
xchannel inp inn outp outn 0 kudra_channel
rloadp outp cm 50
rloadn outn cm 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 12n 0 1p
let vsource = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata channel_tran.txt vsource vout
ac lin 3 0.5e9 1.5e9
let spice_loss_db = -20 * log10(2 * mag(v(outp) - v(outn)))
wrdata channel_ac.txt spice_loss_db
.endc
.end
