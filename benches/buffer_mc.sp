veltankclock buffer_mc: buffer duty cycle from a tank-like drive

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
* they are a hundred cycles after the drive starts; the startup and powerup
* benches run the release itself
.ic v(xdut.activity)=0 v(xdut.duty_p)={vdd/2} v(xdut.duty_n)={vdd/2}
.ic v(xdut.q1_b)=0 v(xdut.q2_b)=0 v(xdut.q3_b)=0 v(xdut.q4_b)=0 v(xdut.q5_b)=0

* wire estimate and clock load
cwire_nbias nbias 0 5f
cclk clk 0 50f

* The operating point charges the coupling capacitors to the drive's common
* mode. The duty loop peaks about 30 ns after the start, and the mismatch
* sample with the largest offset is within 0.02 % of its final duty only from
* 50 ns, so the post script measures 50 to 60 ns. A 12 ps step with
* trtol=200, which keeps the grid even, reads that sample's duty 0.012 %
* below an 8 ps step with trtol=40 and 0.017 % below a 6 ps step.
.control
set filetype=binary
save v(clk) v(vdd)
option trtol=200
tran 12p 60n 0 12p
let clk = v(clk)
let vdd = v(vdd)
write buffer_mc.raw clk vdd
.endc
