veltankclock startup_mc: enable edge at 20 ns, code 000, one mismatch sample a run

.include ../netlist/vtc_top.sp
.include fixture.sp

.param en_start=0 en_time=20n en_rise=1n

* thermal-noise charge of the tank at code 000, sqrt(kT C) with 3.3 pF
ikick xdut.outn xdut.outp pulse(0 1.17u 20.5n 10p 10p 90p 1)

.control
set filetype=binary
save v(xdut.outp) v(xdut.outn) v(en)
tran 6p 250n 0 6p
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let en = v(en)
write startup_mc.raw outp outn en
.endc
