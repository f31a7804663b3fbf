veltankclock startup_mc: enable edge at 20 ns, code 000, one mismatch sample a run

.include ../netlist/vtc_top.sp
.include fixture.sp

.param en_start=0 en_time=20n en_rise=1n

* thermal-noise charge of the tank at code 000, sqrt(kT C) with 3.3 pF
ikick xdut.outn xdut.outp pulse(0 1.17u 20.5n 10p 10p 90p 1)

* A 10 ps step is enough for the envelope, and the run ends 220 ns after the
* start, so the last 100 ns follow the clock's release at about 90 ns.
.control
set filetype=binary
save v(xdut.outp) v(xdut.outn) v(en)
tran 10p 220n 0 10p
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let en = v(en)
write startup_mc.raw outp outn en
.endc
