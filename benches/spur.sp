veltankclock spur: phase modulation from 10 mV of 100 MHz ripple on the supply pin

.include ../netlist/vtc_top.sp
.include fixture.sp

* maximum step, 6 ps in every sign-off run. Against a 4 ps run at tt the
* spur read 0.37 dB lower (doc/design_notes.rst, time step).
.param tstep=6p
.csparam tstep={tstep}

* differential seed of 10 mV about the tank's common mode, and a charge
* kick of 2 pC at the start of every run, about 90 % of the running amplitude
* on the tank's capacitance, so each run skips the growth. A larger voltage
* seed would leave a DC current of tenths of an amp in the coil.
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

.control
set filetype=binary
save v(xdut.outp) v(xdut.outn) v(vdd) v(xdut.xtank.xtail_pg) v(xdut.pbias)

* Code 000 alone: its quad is the largest share of the tank's capacitance,
* and the pushing bench reads it pushing four to ten times more than 111 at
* every corner, so its spur is the larger one.
foreach code 0
  alterparam c0 = $code
  alterparam c1 = $code
  alterparam c2 = $code
  alterparam ripple = 0
  alterparam ripple_delay = 0
  alterparam ic_cm = 0.45
  reset

  * common mode from the static point, then the running common mode from a
  * short run, so the measured run starts with no common-mode step
  op
  let cm = v(xdut.outp)
  alterparam ic_cm = $&cm
  let pg_static = v(xdut.xtank.xtail_pg)
  set pg_static = $&pg_static
  alterparam ic_pg = $pg_static
  reset
  tran $&tstep 8n 0 $&tstep
  let tank_cm = (v(xdut.outp)+v(xdut.outn))/2
  meas tran running_cm avg tank_cm from=5n to=8n > /dev/null
  alterparam ic_cm = $&running_cm
  destroy all

  * a second short run from that common mode gives the step on pg
  reset
  tran $&tstep 8n 0 $&tstep
  meas tran pg_running avg v(xdut.xtank.xtail_pg) from=5n to=8n > /dev/null
  meas tran pbias_running avg v(xdut.pbias) from=5n to=8n > /dev/null
  let pg_seed = pbias_running + $pg_static - pg_running
  alterparam ic_pg = $&pg_seed
  destroy all

  * The source amplitude is set from the small-signal gain from source to pin
  * at 100 MHz, so the pin sees 10 mV. The post script checks it from the fit.
  ac lin 1 100meg 100meg
  let amplitude = 0.01/mag(v(vdd))
  echo source ripple for code $code: $&amplitude V
  alterparam ripple = $&amplitude
  alterparam ripple_delay = 16n
  reset
  tran $&tstep 50n 0 $&tstep
  let outp = v(xdut.outp)
  let outn = v(xdut.outn)
  let vdd = v(vdd)
  write spur_c{$code}{$code}{$code}.raw outp outn vdd
  destroy all
end
.endc
