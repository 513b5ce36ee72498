* demux5 and div5 stand-ins made of ideal flip-flops with known output delays
.model demux_switch sw vt=0.6 vh=0.001 ron=1 roff=1e12

* Master-slave track-and-holds on the 0.6 V crossing of CK, then an ideal delay line. The slave
* node s holds the complement of Q as in the real cells, because demux.sp sets the divider's
* state with .ic on x_f0.s, x_f1.s and x_f2.s. A slave without .ic starts at 0, so Q starts high.
.subckt demux_flop D CK Q VSS delay=10p
bd d_copy VSS v=v(D)
bck_n ck_n VSS v=1.2 - v(CK)
smaster d_copy master ck_n VSS demux_switch
cmaster master VSS 10f
bmaster master_b VSS v=1.2 - v(master)
sslave master_b s CK VSS demux_switch
cslave s VSS 10f
rslave s VSS 1g
bq q_now VSS v=0.6 - 0.6 * tanh((v(s) - 0.6) * 50)
tq q_now VSS q_late VSS z0=1k td={delay}
rq q_late VSS 1k
bout Q VSS v=v(q_late)
.ends

* Q[i] changes delay + i x spread after CLK rises, and swap=1 exchanges Q[1] and Q[2]. The
* shift register's outputs change shift_delay after CLK. The node ck_p, which the benches take
* as the flip-flops' clock pin, follows CLK by probe_delay, so a flip-flop's hold need against
* it is -probe_delay. probe_dead=1 holds ck_p low.
.subckt demux5 DIN CLK LOAD Q[4] Q[3] Q[2] Q[1] Q[0] VDD VSS delay=300p spread=100p swap=0
+ shift_delay=10p probe_delay=20p probe_dead=0
x_s3 DIN CLK s3 VSS demux_flop delay={shift_delay}
x_s2 s3 CLK s2 VSS demux_flop delay={shift_delay}
x_s1 s2 CLK s1 VSS demux_flop delay={shift_delay}
x_s0 s1 CLK s0 VSS demux_flop delay={shift_delay}

bck_copy ck_copy VSS v=v(CLK)
tck_p ck_copy VSS ck_late VSS z0=1k td={probe_delay}
rck_p ck_late VSS 1k
bck_p ck_p VSS v={probe_dead} > 0 ? 0 : v(ck_late)

* parallel capture when LOAD is high
bmx0 mx0 VSS v=v(LOAD) > 0.6 ? v(s0) : v(q0)
bmx1 mx1 VSS v=v(LOAD) > 0.6 ? v(s1) : v(q1)
bmx2 mx2 VSS v=v(LOAD) > 0.6 ? v(s2) : v(q2)
bmx3 mx3 VSS v=v(LOAD) > 0.6 ? v(s3) : v(q3)
bmx4 mx4 VSS v=v(LOAD) > 0.6 ? v(DIN) : v(q4)
x_q0 mx0 CLK q0 VSS demux_flop delay={delay}
x_q1 mx1 CLK q1 VSS demux_flop delay={delay + spread}
x_q2 mx2 CLK q2 VSS demux_flop delay={delay + 2 * spread}
x_q3 mx3 CLK q3 VSS demux_flop delay={delay + 3 * spread}
x_q4 mx4 CLK q4 VSS demux_flop delay={delay + 4 * spread}

bo0 Q[0] VSS v=v(q0)
bo1 Q[1] VSS v={swap} > 0 ? v(q2) : v(q1)
bo2 Q[2] VSS v={swap} > 0 ? v(q1) : v(q2)
bo3 Q[3] VSS v=v(q3)
bo4 Q[4] VSS v=v(q4)
.ends

* Counter through 000 100 110 011 001 (q0 q1 q2) with LOAD registered from NOR(q0, q2) and
* CLK200 = NOT q1, as in the real cell. trap=1 lets 010 and 101 lead to each other, wide=1
* holds LOAD for two cycles and dead=1 holds it low.
.subckt div5 CLK LOAD CLK200 VDD VSS state_delay=20p load_delay=30p clock_delay=50p trap=0 wide=0 dead=0
bd0 d0 VSS v=(v(q1) < 0.6) * (v(q2) < 0.6) * 1.2 + {trap} * (v(q0) < 0.6) * (v(q1) > 0.6) * (v(q2) < 0.6) * 1.2
x_f0 d0 CLK q0 VSS demux_flop delay={state_delay}
x_f1 q0 CLK q1 VSS demux_flop delay={state_delay}
x_f2 q1 CLK q2 VSS demux_flop delay={state_delay}

bdl dl VSS v=(v(q0) < 0.6) * (v(q2) < 0.6) * 1.2
x_fl dl CLK load_q VSS demux_flop delay={load_delay}
x_fw load_q CLK load_w VSS demux_flop delay={load_delay}
bload LOAD VSS v={dead} > 0 ? 0 : ({wide} > 0 ? max(v(load_q), v(load_w)) : v(load_q))

bclk clk_now VSS v=1.2 - v(q1)
tclk clk_now VSS clk_late VSS z0=1k td={clock_delay}
rclk clk_late VSS 1k
bclk200 CLK200 VSS v=v(clk_late)
.ends
