veltankclock stop: a disable edge at eight phases of the running clock, one phase and code per run

.include ../netlist/vtc_top.sp
.include fixture.sp

* code and phase of the run
.param code=7 phase=0
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)}

* en falls over 1 ns from 50 ns on, in steps of 80 ps, so the eight phases
* span 640 ps, more than a period at every code and corner (633 ps at slow,
* code 111)
.param en_start=1 en_time={50n+phase*80p} en_rise=1n en_final=0

* Seeded for speed: the tank starts from its operating point with a small
* kick, and the buffer's clock detector starts as if the tank had been
* running, so clk is out before the 40 ns ahead of en that the post reads as
* settled. The release latches start cleared, so the release itself is
* retimed as in a real start. The unseeded disable edge is in the powerup
* bench.
.param ic_cm=0.45 ic_pg=0.5
.ic v(xdut.outp)={ic_cm+0.005} v(xdut.outn)={ic_cm-0.005}
ikick xdut.outn xdut.outp pulse(0 20m 10p 10p 10p 80p 1)
.ic v(xdut.xtank.xtail_pg)={ic_pg}
.ic v(xdut.xbuf.activity)=0 v(xdut.xbuf.duty_p)={vdd/2} v(xdut.xbuf.duty_n)={vdd/2}
.ic v(xdut.xbuf.q1_b)={vdd} v(xdut.xbuf.q2_b)={vdd} v(xdut.xbuf.q3_b)={vdd} v(xdut.xbuf.q4_b)={vdd} v(xdut.xbuf.q5_b)={vdd}
.nodeset v(xdut.xbuf.duty_p)={vdd/2} v(xdut.xbuf.duty_n)={vdd/2}

* powerup_post.tcl reads the run, so the raw file takes its name
.control
set filetype=binary
option trtol=200
save v(xdut.outp) v(xdut.outn) v(en) v(clk) v(vdd) v(xdut.xtank.xtail_pg)
op
let cm = v(xdut.outp)
alterparam ic_cm = $&cm
let pg = v(xdut.xtank.xtail_pg)
alterparam ic_pg = $&pg
reset
tran 15p 63n 0 15p
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let en = v(en)
let clk = v(clk)
let vdd = v(vdd)
write powerup.raw outp outn en clk vdd
.endc
.end
