veltankclock powerup: en high from the start, ibias stepped from 0 to 50 uA, codes 000 and 111, then a disable edge

.include ../netlist/vtc_top.sp
.include fixture.sp

* No seed at all, so the tank starts from the simulator's own imbalance once
* the tail current has come up. The tail gate settles through the filter
* alone here, so the tank starts late, at slow about 300 ns after ibias at
* code 000 and 500 ns at code 111. en falls once clk has run for at least
* 40 ns at every corner, at 600 ns and 760 ns.
.param ibias_start=0 ibias_time=1n ibias_rise=1n
.param en_start=1 en_time=600n en_rise=1n en_final=0

.control
set filetype=binary
save v(xdut.outp) v(xdut.outn) v(en) v(clk) v(vdd)
foreach code 0 1
  alterparam c0 = $code
  alterparam c1 = $code
  alterparam c2 = $code
  if $code eq 0
    alterparam en_time = 600n
    set stop = 612n
  else
    alterparam en_time = 760n
    set stop = 772n
  end
  reset
  tran 6p $stop 0 6p
  let outp = v(xdut.outp)
  let outn = v(xdut.outn)
  let en = v(en)
  let clk = v(clk)
  let vdd = v(vdd)
  write powerup_c{$code}{$code}{$code}.raw outp outn en clk vdd
  destroy all
end
.endc
