veltankclock band: frequency, swing, duty and power at every code

.include ../netlist/vtc_top.sp
.include fixture.sp

* maximum step, 6 ps in every sign-off run, which reads the frequency about
* 0.14 % low (doc/design_notes.rst, time step). At 8 ps the zero crossings
* beat with the step grid and the settled check failed at tt and fast.
.param tstep=6p
.csparam tstep={tstep}

* differential seed of 10 mV about the tank's common mode, and a charge
* kick at the start of every run that puts the tank near its running
* amplitude, so each run skips the growth. A larger voltage seed would
* leave a DC current of tenths of an amp in the coil. The kick is sized for
* each code from two seed runs (below), because at slow the code-111 tank
* grows from a fixed 2 pC kick with a time constant near 2 ns.
.param ic_cm=0.45 kick_q=2p
.ic v(xdut.outp)={ic_cm+0.005} v(xdut.outn)={ic_cm-0.005}
ikick xdut.outn xdut.outp pulse(0 {kick_q/100p} 10p 10p 10p 80p 1)

* Inner nets go by their names in the extracted core, on which every
* sign-off run simulates, so a run on the schematic netlists does not find them.

* MT's gate at its running value: the tail falls when the quad starts and
* couples a step of a few mV onto pg through MT's gate capacitance, which the
* filter takes hundreds of ns to remove. pg is seeded so that it lands on its
* settled value, pbias, once that step has happened.
.param ic_pg=0.5
.ic v(xdut.xtank.xtail_pg)={ic_pg}

* the buffer's release latches set and the duty averages at mid-supply, as
* they are a hundred cycles after the tank starts; the startup and powerup
* benches run the release itself
.ic v(xdut.xbuf.activity)=0 v(xdut.xbuf.duty_p)={vdd/2} v(xdut.xbuf.duty_n)={vdd/2}
.ic v(xdut.xbuf.q1_b)=0 v(xdut.xbuf.q2_b)=0 v(xdut.xbuf.q3_b)=0 v(xdut.xbuf.q4_b)=0 v(xdut.xbuf.q5_b)=0
.nodeset v(xdut.xbuf.duty_p)={vdd/2} v(xdut.xbuf.duty_n)={vdd/2}

.control
set filetype=binary
save v(xdut.outp) v(xdut.outn) v(clk) v(vdd) v(xdut.tail) vsup#branch v(xdut.xtank.xtail_pg) v(xdut.pbias)

* common mode from the static point, then the running common mode from a
* short run at code 000, so each run starts with no common-mode step
op
let cm = v(xdut.outp)
alterparam ic_cm = $&cm
let pg_static = v(xdut.xtank.xtail_pg)
set pg_static = $&pg_static
alterparam ic_pg = $pg_static
reset
tran $&tstep 8n 0 $&tstep
let tank = v(xdut.outp)-v(xdut.outn)
let tank_cm = (v(xdut.outp)+v(xdut.outn))/2
meas tran running_cm avg tank_cm from=5n to=8n > /dev/null
meas tran kick_high max tank from=0.05n to=0.75n > /dev/null
meas tran kick_low min tank from=0.05n to=0.75n > /dev/null
meas tran run_high max tank from=7.2n to=8n > /dev/null
meas tran run_low min tank from=7.2n to=8n > /dev/null
let kick = 2p * (run_high - run_low) / (kick_high - kick_low)
set kick_000 = $&kick
alterparam ic_cm = $&running_cm
destroy all

* a second short run at code 111 from that common mode gives the step on pg
alterparam c0 = 1
alterparam c1 = 1
alterparam c2 = 1
reset
tran $&tstep 8n 0 $&tstep
let tank = v(xdut.outp)-v(xdut.outn)
meas tran pg_running avg v(xdut.xtank.xtail_pg) from=5n to=8n > /dev/null
meas tran pbias_running avg v(xdut.pbias) from=5n to=8n > /dev/null
meas tran kick_high max tank from=0.05n to=0.75n > /dev/null
meas tran kick_low min tank from=0.05n to=0.75n > /dev/null
meas tran run_high max tank from=7.2n to=8n > /dev/null
meas tran run_low min tank from=7.2n to=8n > /dev/null
let pg_seed = pbias_running + $pg_static - pg_running
alterparam ic_pg = $&pg_seed
let kick = 2p * (run_high - run_low) / (kick_high - kick_low)
set kick_111 = $&kick
destroy all

* kick for each code, the charge that lands the tank on the amplitude that
* the end of the seed runs reached, interpolated over the code between 000
* and 111 (the units add capacitance in proportion to the code)

foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam c0 = $b0
      alterparam c1 = $b1
      alterparam c2 = $b2
      let share = ($b0 + 2 * $b1 + 4 * $b2) / 7
      let kick = $kick_000 + share * ($kick_111 - $kick_000)
      set kick = $&kick
      destroy all
      alterparam kick_q = $kick
      reset
      tran $&tstep 20n 0 $&tstep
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
