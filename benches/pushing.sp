veltankclock pushing: frequency against supply at codes 000 and 111

.include ../netlist/vtc_top.sp
.include fixture.sp

* maximum step, 4 ps in every sign-off run (2 ps only for the step check)
.param tstep=4p
.csparam tstep={tstep}

* differential seed of 10 mV about the tank's common mode, and a charge
* kick at the start of every run that puts the tank near its running
* amplitude, so each run skips the growth. A larger voltage seed would
* leave a DC current of tenths of an amp in the coil. The kick for each code
* comes from a seed run at that code and 1.2 V.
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
save v(xdut.outp) v(xdut.outn) v(xdut.xtank.xtail_pg) v(xdut.pbias)

* common mode from the static point, then the running common mode from a
* short run at code 000 and 1.2 V, so each run starts with no common-mode step
alterparam vsupply = 1.2
reset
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
set kick_0 = $&kick
alterparam ic_cm = $&running_cm
destroy all

* the kick that lands code 111 on its running amplitude
alterparam c0 = 1
alterparam c1 = 1
alterparam c2 = 1
reset
tran $&tstep 8n 0 $&tstep
let tank = v(xdut.outp)-v(xdut.outn)
meas tran kick_high max tank from=0.05n to=0.75n > /dev/null
meas tran kick_low min tank from=0.05n to=0.75n > /dev/null
meas tran run_high max tank from=7.2n to=8n > /dev/null
meas tran run_low min tank from=7.2n to=8n > /dev/null
let kick = 2p * (run_high - run_low) / (kick_high - kick_low)
set kick_1 = $&kick
destroy all

foreach millivolts 1080 1140 1200 1260 1320
  alterparam vsupply = $millivolts/1000

  * at each supply MT's gate from its static point, and a short run at
  * code 000 from the running common mode that gives the step on pg
  alterparam c0 = 0
  alterparam c1 = 0
  alterparam c2 = 0
  alterparam kick_q = $kick_0
  reset
  op
  let pg_static = v(xdut.xtank.xtail_pg)
  set pg_static = $&pg_static
  alterparam ic_pg = $pg_static
  reset
  tran $&tstep 8n 0 $&tstep
  meas tran pg_running avg v(xdut.xtank.xtail_pg) from=5n to=8n > /dev/null
  meas tran pbias_running avg v(xdut.pbias) from=5n to=8n > /dev/null
  let pg_seed = pbias_running + $pg_static - pg_running
  alterparam ic_pg = $&pg_seed
  destroy all

  foreach code 0 1
    alterparam c0 = $code
    alterparam c1 = $code
    alterparam c2 = $code
    if $code eq 0
      alterparam kick_q = $kick_0
    else
      alterparam kick_q = $kick_1
    end
    reset
    tran $&tstep 20n 0 $&tstep
    let outp = v(xdut.outp)
    let outn = v(xdut.outn)
    write pushing_c{$code}{$code}{$code}_v{$millivolts}.raw outp outn
    destroy all
  end
end
.endc
