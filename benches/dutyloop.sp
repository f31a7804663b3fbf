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

* the buffer's release latches set and the duty averages at mid-supply, as
* in buffer_mc; the startup and powerup benches run the release itself
.ic v(xdut.activity)=0 v(xdut.duty_p)={vdd/2} v(xdut.duty_n)={vdd/2}
.ic v(xdut.q1_b)=0 v(xdut.q2_b)=0 v(xdut.q3_b)=0 v(xdut.q4_b)=0 v(xdut.q5_b)=0

* wire estimate and clock load
cwire_nbias nbias 0 5f
cclk clk 0 50f

* The disturbance is a 0.2 uA step into the loop's clock average, which
* moves the duty that the loop holds by about 0.7 %. It starts at 70 ns,
* once the loop has settled from its seed at every corner, and
* dutyloop_post.tcl uses the same time. The response peaks about 32 ns
* after the step and has settled by 90 ns after it at the slow corner.
iinj 0 xdut.duty_p pwl(0 0 70n 0 70.1n 0.2u)

.control
set filetype=binary
save v(clk) v(vdd)
option trtol=40
tran 6p 160n 0 6p
let clk = v(clk)
let vdd = v(vdd)
write dutyloop.raw clk vdd
.endc
