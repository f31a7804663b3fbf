veltankclock startup_mc: enable edge at 5 ns, code 000, one mismatch sample a run

.include ../netlist/vtc_top.sp
.include fixture.sp

.param en_start=0 en_time=5n en_rise=1n

* thermal-noise charge of the tank at code 000, sqrt(kT C) with 3.3 pF
ikick xdut.outn xdut.outp pulse(0 1.17u 5.5n 10p 10p 90p 1)

* A fixed 15 ps step; trtol=200 keeps the grid even instead of cutting it at
* the buffer's edges. The grid alone can read a peak up to 0.4 % low. The run
* ends 190 ns after the start, so the last 100 ns follow the clock's release
* at about 80 ns.
.control
set filetype=binary
save v(xdut.outp) v(xdut.outn) v(en)
option trtol=200
tran 15p 190n 0 15p
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let en = v(en)
write startup_mc.raw outp outn en
.endc
