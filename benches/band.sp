veltankclock band: frequency, swing, duty and power at every code

.include ../netlist/vtc_top.sp
.include fixture.sp

* differential seed of 10 mV about the tank's common mode
.param ic_cm=0.45
.ic v(xdut.outp)={ic_cm+0.005} v(xdut.outn)={ic_cm-0.005}

.control
set filetype=binary
save v(xdut.outp) v(xdut.outn) v(clk) v(vdd) v(xdut.tail) vsup#branch

* common mode from the static point, then the running common mode from a
* short run at the first code, so each run starts with no common-mode step
op
let cm = v(xdut.outp)
alterparam ic_cm = $&cm
reset
tran 2p 20n 0 2p
let tank_cm = (v(xdut.outp)+v(xdut.outn))/2
meas tran running_cm avg tank_cm from=12n to=20n
alterparam ic_cm = $&running_cm
destroy all

foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam c0 = $b0
      alterparam c1 = $b1
      alterparam c2 = $b2
      reset
      tran 2p 60n 0 2p
      let outp = v(xdut.outp)
      let outn = v(xdut.outn)
      let clk = v(clk)
      let vdd = v(vdd)
      let tail = v(xdut.tail)
      let isup = -i(vsup)
      write band_c{$b2}{$b1}{$b0}.raw outp outn clk vdd tail isup
      destroy all
    end
  end
end
.endc
