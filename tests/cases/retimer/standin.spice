* retimer stand-in with the real cell's latencies, made of ideal flip-flops and latches
.model retimer_switch sw vt=0.6 vh=0.001 ron=1 roff=1e12

* master-slave track-and-holds on the 0.6 V crossing of CK, then an ideal delay line
.subckt retimer_flop D CK Q VSS delay=20p
bd d_copy VSS v=v(D)
bck_n ck_n VSS v=1.2 - v(CK)
smaster d_copy master ck_n VSS retimer_switch
cmaster master VSS 10f
bmaster master_copy VSS v=v(master)
sslave master_copy slave CK VSS retimer_switch
cslave slave VSS 10f
rslave slave VSS 1g
bq q_now VSS v=0.6 + 0.6 * tanh((v(slave) - 0.6) * 50)
tq q_now VSS q_late VSS z0=1k td={delay}
rq q_late VSS 1k
bout Q VSS v=v(q_late)
.ends

* open while CK is low
.subckt retimer_latch D CK Q VSS delay=20p
bd d_copy VSS v=v(D)
bck_n ck_n VSS v=1.2 - v(CK)
spass d_copy held ck_n VSS retimer_switch
chold held VSS 10f
rhold held VSS 1g
bq q_now VSS v=0.6 + 0.6 * tanh((v(held) - 0.6) * 50)
tq q_now VSS q_late VSS z0=1k td={delay}
rq q_late VSS 1k
bout Q VSS v=v(q_late)
.ends

* The inner nodes d0a, e0a, d1a and e1a, which retimer.sp probes, change their set delay after
* the capturing clock crosses 0.6 V, and the outputs out_delay after DLCK does. late=1 delays
* RD0 by one more cycle, and swap=1 exchanges RD1 and RE1.
.subckt retimer D0 E0 D1 E1 DLCK DLCKB ELCK ELCKB RD0 RE0 RD1 RE1 VDD VSS
+ d0a_delay=100p e0a_delay=100p d1a_delay=100p e1a_delay=100p out_delay=20p late=0 swap=0

* each stream on its own clock, then on DLCK
x_d0a D0 DLCK d0a VSS retimer_flop delay={d0a_delay}
x_e0a E0 ELCK e0a VSS retimer_flop delay={e0a_delay}
x_d1a D1 DLCKB d1a VSS retimer_latch delay={d1a_delay}
x_e1a E1 ELCKB e1a VSS retimer_latch delay={e1a_delay}

x_d0 d0a DLCK d0b VSS retimer_flop delay={out_delay}
x_e0 e0a DLCK e0b VSS retimer_flop delay={out_delay}
x_d1 d1a DLCK d1b VSS retimer_flop delay={out_delay}
x_e1 e1a DLCK e1b VSS retimer_flop delay={out_delay}
x_late d0b DLCK d0c VSS retimer_flop delay={out_delay}

brd0 RD0 VSS v={late} > 0 ? v(d0c) : v(d0b)
bre0 RE0 VSS v=v(e0b)
brd1 RD1 VSS v={swap} > 0 ? v(e1b) : v(d1b)
bre1 RE1 VSS v={swap} > 0 ? v(d1b) : v(e1b)
.ends
