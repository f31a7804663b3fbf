veltankclock startup: enable edge at 5 ns, a step to the other end of the band at 310 ns, and a seeded run for the settled frequency

.include ../netlist/vtc_top.sp
.include fixture.sp

* starting code, and the step to its complement
.param code=7
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)}
.param step0={1-c0} step1={1-c1} step2={1-c2} step_time=310n step_rise=50p
.param en_start=0 en_time=5n en_rise=1n

* The devices are silent in transient, so the tank gets the charge of its
* thermal noise at the enable edge, sqrt(kT C) with C the tank's differential
* capacitance, from 3.3 pF at code 000 to 4.5 pF at code 111 (0.117 and
* 0.137 fC), delivered in 100 ps.
.param kick={sqrt(4.14e-21*(3.3p+code*1.2p/7))} kick_time=5.5n
ikick xdut.outn xdut.outp pulse(0 {kick/100p} {kick_time} 10p 10p 90p 1)

* Inner nets go by their names in the extracted core, on which every
* sign-off run simulates, so a run on the schematic netlists does not find them.

* seeds of the settled run
* The enable run carries no seed at all, so these lines exist only once
* seeded is set. Each seed is the running value read from the enable run
* before the code step, except the buffer's release latches, which are set.
* The tail node is seeded too. Left at its static value, some 0.14 V above
* its running level, it stepped pg by 4.7 mV through MT's gate capacitance
* and lifted the tank's common mode, and the switch nodes then took over
* 70 ns to come back at slow.
.param seeded=0 ic_cm=0.45 ic_tail=0.8 ic_pg=0.5 ic_duty_p=0.6 ic_duty_n=0.6
.param ic_a1=0 ic_b1=0 ic_a2=0 ic_b2=0 ic_a3=0 ic_b3=0 ic_a4=0 ic_b4=0
.param ic_a5=0 ic_b5=0 ic_a6=0 ic_b6=0 ic_a7=0 ic_b7=0
.if (seeded == 1)
.ic v(xdut.outp)={ic_cm+0.005} v(xdut.outn)={ic_cm-0.005}
.ic v(xdut.tail)={ic_tail} v(xdut.xtank.xtail_pg)={ic_pg}
.ic v(xdut.xbuf.activity)=0 v(xdut.xbuf.duty_p)={ic_duty_p} v(xdut.xbuf.duty_n)={ic_duty_n}
.ic v(xdut.xbuf.q1_b)=0 v(xdut.xbuf.q2_b)=0 v(xdut.xbuf.q3_b)=0 v(xdut.xbuf.q4_b)=0 v(xdut.xbuf.q5_b)=0
.ic v(xdut.xtank.xbank_a1)={ic_a1} v(xdut.xtank.xbank_b1)={ic_b1}
.ic v(xdut.xtank.xbank_a2)={ic_a2} v(xdut.xtank.xbank_b2)={ic_b2}
.ic v(xdut.xtank.xbank_a3)={ic_a3} v(xdut.xtank.xbank_b3)={ic_b3}
.ic v(xdut.xtank.xbank_a4)={ic_a4} v(xdut.xtank.xbank_b4)={ic_b4}
.ic v(xdut.xtank.xbank_a5)={ic_a5} v(xdut.xtank.xbank_b5)={ic_b5}
.ic v(xdut.xtank.xbank_a6)={ic_a6} v(xdut.xtank.xbank_b6)={ic_b6}
.ic v(xdut.xtank.xbank_a7)={ic_a7} v(xdut.xtank.xbank_b7)={ic_b7}
.endif

* A fixed 12 ps step in both runs, so the error figure compares like with
* like. trtol=200 keeps the truncation-error control from cutting the step
* at the clk edges; at trtol=40 a 15 ps step cost a third more CPU, and its
* uneven steps read the tank envelope three times as rough. The steps still
* cut where Newton fails shift single zero crossings by up to 0.1 ps, so the
* post reads the seeded run's settling over 12 ns halves. At 15 ps those
* shifts beat with the period at tt, code 000, and the halves read 23.6 ppm
* apart against 3.4 ppm at 12 ps and 2.5 ppm at 10 ps.
.param tstep=12p stop=410n settled_stop=48n
.csparam tstep={tstep}
.csparam stop={stop}
.csparam settled_stop={settled_stop}

.control
set filetype=binary
option trtol=200
save v(en) v(d0) v(d1) v(d2) v(clk) v(vdd) v(xdut.outp) v(xdut.outn) v(xdut.tail)
+ v(xdut.xtank.xtail_pg) v(xdut.xbuf.duty_p) v(xdut.xbuf.duty_n)
+ v(xdut.xtank.xbank_a1) v(xdut.xtank.xbank_b1) v(xdut.xtank.xbank_a2) v(xdut.xtank.xbank_b2)
+ v(xdut.xtank.xbank_a3) v(xdut.xtank.xbank_b3) v(xdut.xtank.xbank_a4) v(xdut.xtank.xbank_b4)
+ v(xdut.xtank.xbank_a5) v(xdut.xtank.xbank_b5) v(xdut.xtank.xbank_a6) v(xdut.xtank.xbank_b6)
+ v(xdut.xtank.xbank_a7) v(xdut.xtank.xbank_b7)

* enable edge and code step
tran $&tstep $&stop 0 $&tstep
let en = v(en)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let clk = v(clk)
let vdd = v(vdd)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let a1 = v(xdut.xtank.xbank_a1)
let b1 = v(xdut.xtank.xbank_b1)
let a2 = v(xdut.xtank.xbank_a2)
let b2 = v(xdut.xtank.xbank_b2)
let a3 = v(xdut.xtank.xbank_a3)
let b3 = v(xdut.xtank.xbank_b3)
let a4 = v(xdut.xtank.xbank_a4)
let b4 = v(xdut.xtank.xbank_b4)
let a5 = v(xdut.xtank.xbank_a5)
let b5 = v(xdut.xtank.xbank_b5)
let a6 = v(xdut.xtank.xbank_a6)
let b6 = v(xdut.xtank.xbank_b6)
let a7 = v(xdut.xtank.xbank_a7)
let b7 = v(xdut.xtank.xbank_b7)
write startup.raw en d0 d1 d2 clk vdd outp outn a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7

* running values over the whole tank cycles in the 20 ns before the code step
let tank = outp - outn
let tank_cm = (outp + outn) / 2
meas tran cycle_start when tank=0 rise=1 from=288n > /dev/null
meas tran cycle_end when tank=0 rise=last to=308n > /dev/null
meas tran running_cm avg tank_cm from=$&cycle_start to=$&cycle_end > /dev/null
alterparam ic_cm = $&running_cm
meas tran running_tail avg v(xdut.tail) from=$&cycle_start to=$&cycle_end > /dev/null
alterparam ic_tail = $&running_tail
meas tran running_pg avg v(xdut.xtank.xtail_pg) from=$&cycle_start to=$&cycle_end > /dev/null
alterparam ic_pg = $&running_pg
meas tran running_duty_p avg v(xdut.xbuf.duty_p) from=$&cycle_start to=$&cycle_end > /dev/null
alterparam ic_duty_p = $&running_duty_p
meas tran running_duty_n avg v(xdut.xbuf.duty_n) from=$&cycle_start to=$&cycle_end > /dev/null
alterparam ic_duty_n = $&running_duty_n
foreach node a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7
  unlet level
  meas tran level avg {$node} from=$&cycle_start to=$&cycle_end > /dev/null
  alterparam ic_{$node} = $&level
end
destroy all

* The seeded run starts enabled at the starting code with a 2 pC kick,
* about 90 % of the running amplitude on the tank's capacitance. No plain
* operating point is solved: with the duty loop free it failed to converge
* at slow. A reset drops the options set here, so they are set again.
alterparam seeded = 1
alterparam en_start = 1
alterparam step_time = 1
alterparam kick = 2p
alterparam kick_time = 10p
reset
option trtol=200
save v(xdut.outp) v(xdut.outn)
+ v(xdut.xtank.xbank_a1) v(xdut.xtank.xbank_b1) v(xdut.xtank.xbank_a2) v(xdut.xtank.xbank_b2)
+ v(xdut.xtank.xbank_a3) v(xdut.xtank.xbank_b3) v(xdut.xtank.xbank_a4) v(xdut.xtank.xbank_b4)
+ v(xdut.xtank.xbank_a5) v(xdut.xtank.xbank_b5) v(xdut.xtank.xbank_a6) v(xdut.xtank.xbank_b6)
+ v(xdut.xtank.xbank_a7) v(xdut.xtank.xbank_b7)

* settled run, read over its last 24 ns and its switch nodes over the last
* 12 ns. The kick leaves the a and b switch nodes of every unit some 4 mV
* apart, which return with a time constant near 15 ns at slow, so the run
* lasts 48 ns.
tran $&tstep $&settled_stop 0 $&tstep
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let a1 = v(xdut.xtank.xbank_a1)
let b1 = v(xdut.xtank.xbank_b1)
let a2 = v(xdut.xtank.xbank_a2)
let b2 = v(xdut.xtank.xbank_b2)
let a3 = v(xdut.xtank.xbank_a3)
let b3 = v(xdut.xtank.xbank_b3)
let a4 = v(xdut.xtank.xbank_a4)
let b4 = v(xdut.xtank.xbank_b4)
let a5 = v(xdut.xtank.xbank_a5)
let b5 = v(xdut.xtank.xbank_b5)
let a6 = v(xdut.xtank.xbank_a6)
let b6 = v(xdut.xtank.xbank_b6)
let a7 = v(xdut.xtank.xbank_a7)
let b7 = v(xdut.xtank.xbank_b7)
write startup_settled.raw outp outn a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7
.endc
