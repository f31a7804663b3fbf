veltankclock powerup: en high from the start, ibias stepped from 0 to 50 uA at 1 ns, then a disable edge, one code per run

.include ../netlist/vtc_top.sp
.include fixture.sp

* code of the run
.param code=7
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)}

* No seed at all, so the tank starts from the simulator's own imbalance once
* the tail current has come up. clk releases between 107 ns (fast, code 000)
* and 278 ns (slow, code 111), so en falls 45 ns after clk's first edge,
* timed by the bench: wait charges at 1 V/us from that edge, and at 45 mV
* drop starts to rise at 1 V/ns and pulls en down through its 200 ohm within
* 1 ns, as a driver would. The run stops 12 ns after the edge.
.param ibias_start=0 ibias_time=1n ibias_rise=1n
.param en_start=1 en_time=1 en_final=1
bwait 0 wait i = (v(clk) > vsupply/2 || v(wait) > 1m) ? 1u : 0
cwait wait 0 1p
bdrop 0 drop i = v(wait) > 45m ? 1m : 0
cdrop drop 0 1p
ben en 0 i = min(v(drop), 1) * vsupply / 200
.ic v(wait)=0 v(drop)=0

* A fixed 15 ps step, since no frequency is judged here; trtol=200 keeps the
* grid even instead of cutting it at clk's edges.
.control
set filetype=binary
option trtol=200
save v(xdut.outp) v(xdut.outn) v(en) v(clk) v(vdd) v(xdut.settle) v(wait) v(drop)
stop when v(drop) > 13
tran 15p 800n 0 15p
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let en = v(en)
let clk = v(clk)
let vdd = v(vdd)
let settle = v(xdut.settle)
write powerup.raw outp outn en clk vdd settle
.endc
