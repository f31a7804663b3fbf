veltankclock powerup: en high from the start, ibias stepped from 0 to 50 uA at 1 ns, then a disable edge, one code per run

.include ../netlist/vtc_top.sp
.include fixture.sp

* code of the run
.param code=7
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)}

* No seed at all, so the tank starts from the simulator's own imbalance once
* the tail current has come up. en falls once clk has run for at least 40 ns
* at every corner. clk released latest at slow, at 210 ns at code 000 and
* 275 ns at code 111, so en falls 55 ns after that.
.param ibias_start=0 ibias_time=1n ibias_rise=1n
.param en_start=1 en_time={265n+code*9.3n} en_rise=1n en_final=0
.csparam stop={en_time+12n}

* A fixed 10 ps step with trtol=40 is enough, since no frequency is judged
* here. The clk edges still reject up to one step in five while clk runs.
.control
set filetype=binary
option trtol=40
save v(xdut.outp) v(xdut.outn) v(en) v(clk) v(vdd) v(xdut.settle)
tran 10p $&stop 0 10p
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let en = v(en)
let clk = v(clk)
let vdd = v(vdd)
let settle = v(xdut.settle)
write powerup.raw outp outn en clk vdd settle
.endc
