veltankclock band: frequency, swing, duty and power at every code

.include ../netlist/vtc_top.sp
.include fixture.sp

* differential seed of 10 mV about the tank's common mode
.param ic_cm=0.45
.ic v(xdut.outp)={ic_cm+0.005} v(xdut.outn)={ic_cm-0.005}

* MT's gate at its running value: the tail falls when the quad starts and
* couples a step of a few mV onto pg through MT's gate capacitance, which the
* filter takes hundreds of ns to remove. pg is seeded so that it lands on its
* settled value, pbias, once that step has happened.
.param ic_pg=0.5
.ic v(xdut.xtank.xtail.pg)={ic_pg}

.control
set filetype=binary
save v(xdut.outp) v(xdut.outn) v(clk) v(vdd) v(xdut.tail) vsup#branch v(xdut.xtank.xtail.pg) v(xdut.pbias)

* common mode from the static point, then the running common mode from a
* short run at the first code, so each run starts with no common-mode step
op
let cm = v(xdut.outp)
alterparam ic_cm = $&cm
let pg_static = v(xdut.xtank.xtail.pg)
set pg_static = $&pg_static
alterparam ic_pg = $pg_static
reset
tran 2p 20n 0 2p
let tank_cm = (v(xdut.outp)+v(xdut.outn))/2
meas tran running_cm avg tank_cm from=12n to=20n > /dev/null
alterparam ic_cm = $&running_cm
destroy all

* a second short run from that common mode gives the step on pg
reset
tran 2p 20n 0 2p
meas tran pg_running avg v(xdut.xtank.xtail.pg) from=14n to=20n > /dev/null
meas tran pbias_running avg v(xdut.pbias) from=14n to=20n > /dev/null
let pg_seed = pbias_running + $pg_static - pg_running
alterparam ic_pg = $&pg_seed
destroy all

foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam c0 = $b0
      alterparam c1 = $b1
      alterparam c2 = $b2
      reset
      tran 2p 62n 0 2p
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
