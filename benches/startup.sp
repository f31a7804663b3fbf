veltankclock startup: enable edge at 20 ns, codes 000 and 111, run until the frequency has settled and clk has released

.include ../netlist/vtc_top.sp
.include fixture.sp

.param en_start=0 en_time=20n en_rise=1n
.param kick=0.137f

* The devices are silent in transient, so the tank gets the charge of its
* thermal noise at the enable edge, sqrt(kT C) with C the tank's differential
* capacitance: about 0.117 fC at code 000 (3.3 pF) and 0.137 fC at code 111
* (4.5 pF), delivered in 100 ps.
ikick xdut.outn xdut.outp pulse(0 {kick/100p} 20.5n 10p 10p 90p 1)

.control
set filetype=binary
save v(xdut.outp) v(xdut.outn) v(en) v(clk) v(vdd)
foreach code 0 1
  alterparam c0 = $code
  alterparam c1 = $code
  alterparam c2 = $code
  if $code eq 0
    alterparam kick = 0.117f
  else
    alterparam kick = 0.137f
  end
  reset
  tran 6p 420n 0 6p
  let outp = v(xdut.outp)
  let outn = v(xdut.outn)
  let en = v(en)
  let clk = v(clk)
  let vdd = v(vdd)
  write startup_c{$code}{$code}{$code}.raw outp outn en clk vdd
  destroy all
end
.endc
