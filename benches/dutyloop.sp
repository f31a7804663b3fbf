veltankclock dutyloop: step response of the buffer's duty loop, driven by tank-like swing

* supply through its source impedance
vsup vsrc 0 dc {vdd}
rsup vsrc vsrc_r 0.5
lsup vsrc_r vdd 0.5n

* reference current sink
iib ibias 0 dc 50u
rib ibias 0 1meg
cib ibias 0 100f

* enable
ven en_drive 0 dc {vdd}
ren en_drive en 200

* tank-like drive, 0.35 V differential peak at 1.8 GHz about 0.45 V
vinp inp_drive 0 dc 0.45 sin(0.45 0.175 1.8g)
vinn inn_drive 0 dc 0.45 sin(0.45 -0.175 1.8g)
rinp inp_drive inp 100
rinn inn_drive inn 100

xbias vdd 0 ibias en pbias nbias vb settle vtc_bias
xdut vdd 0 inp inn nbias en clk vtc_buf

* wire estimate and clock load
cwire_nbias nbias 0 5f
cclk clk 0 50f

* The disturbance is a 0.2 uA step into the loop's clock average, which
* moves the duty that the loop holds by about 0.7 %. It starts at 160 ns,
* once clk is released and the loop has settled at every corner, and ends
* at 260 ns. dutyloop_post.tcl uses the same two times.
iinj 0 xdut.duty_p pwl(0 0 160n 0 160.1n 0.2u 260n 0.2u 260.1n 0)

.control
set filetype=binary
save v(clk) v(vdd)
tran 2p 360n 0 2p
let clk = v(clk)
let vdd = v(vdd)
write dutyloop.raw clk vdd
.endc
