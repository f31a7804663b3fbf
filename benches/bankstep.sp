veltankclock bankstep: bank switch nodes after an enable edge and after code steps

.include ../netlist/vtc_top.sp
.include fixture.sp

.param en_start=0 en_time=20n en_rise=1n
.param step_time=150n step_rise=50p kick_time=20.5n

* thermal charge at the enable edge, as in the startup bench
ikick xdut.outn xdut.outp pulse(0 1.365u {kick_time} 10p 10p 90p 1)

* The switch nodes settle over tens of ns, so a 10 ps step (about 50 points
* a cycle) is enough here. The frequency benches keep their 2 ps. Each window
* runs at least 130 ns past its event, so that a node settling in 100 ns still
* shows 20 ns of its running level before the next event. The last one runs
* 150 ns, because at slow vb's own time constant stretches the tail.

* Inner nets go by their names in the extracted core, on which every
* sign-off run simulates, so a run on the schematic netlists does not find them.

.control
set filetype=binary
save v(en) v(d2) v(xdut.outp) v(xdut.outn) v(xdut.vb)
+ v(xdut.xtank.xbank_a1) v(xdut.xtank.xbank_b1) v(xdut.xtank.xbank_a2) v(xdut.xtank.xbank_b2) v(xdut.xtank.xbank_a3) v(xdut.xtank.xbank_b3)
+ v(xdut.xtank.xbank_a4) v(xdut.xtank.xbank_b4) v(xdut.xtank.xbank_a5) v(xdut.xtank.xbank_b5) v(xdut.xtank.xbank_a6) v(xdut.xtank.xbank_b6)
+ v(xdut.xtank.xbank_a7) v(xdut.xtank.xbank_b7)

* enable at code 000, then a step to 111
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 0
alterparam step0 = 1
alterparam step1 = 1
alterparam step2 = 1
reset
tran 10p 280n 0 10p
let en = v(en)
let d2 = v(d2)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let vb = v(xdut.vb)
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
write bankstep_up.raw en d2 outp outn vb a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7
destroy all

* running at code 111 from a start at the static point, then a step to 000
* once the tank's common mode and the on units' nodes have settled
alterparam en_start = 1
alterparam kick_time = 0.5n
alterparam step_time = 100n
alterparam c0 = 1
alterparam c1 = 1
alterparam c2 = 1
alterparam step0 = 0
alterparam step1 = 0
alterparam step2 = 0
reset
tran 10p 250n 0 10p
let en = v(en)
let d2 = v(d2)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let vb = v(xdut.vb)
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
write bankstep_down.raw en d2 outp outn vb a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7
.endc
