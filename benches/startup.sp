veltankclock startup: enable edge at 20 ns, code 111, run to 420 ns

.include ../netlist/vtc_top.sp
.include fixture.sp

.param en_start=0 en_time=20n en_rise=1n
.param c0=1 c1=1 c2=1

* The devices are silent in transient, so the tank gets the charge of its
* thermal noise at the enable edge, C sqrt(kT/C) with about 4.5 pF at code
* 111. That is about 0.137 fC, here 1.365 uA for 100 ps.
ikick xdut.outn xdut.outp pulse(0 1.365u 20.5n 10p 10p 90p 1)

.control
set filetype=binary
save v(xdut.outp) v(xdut.outn) v(en)
tran 4p 420n 0 4p
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let en = v(en)
write startup.raw outp outn en
.endc
