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
.param ic_pg=0.5 seed_pg=1
.if (seed_pg == 1)
.ic v(xdut.xtank.xtail_pg)={ic_pg}
.endif

* The buffer runs released, with its duty loop at its running point. With a
* still tank the loop has no stable bias point (it relaxes near 55 MHz), and
* left free at the operating point it failed to converge at slow above
* 1.08 V; held at half the supply alone, it starts off its running point, and
* at fast the period then drifted by up to 18 ppm over a window. So a first
* long run finds the loop's running point, its averages and the input pair's
* bias, and every later run starts there.
.param share_p=0.5 share_n=0.5 ic_vcm_p=0.6 ic_vcm_n=0.6 hold_vcm=0
.ic v(xdut.xbuf.activity)=0 v(xdut.xbuf.duty_p)={share_p*vsupply} v(xdut.xbuf.duty_n)={share_n*vsupply}
.ic v(xdut.xbuf.q1_b)=0 v(xdut.xbuf.q2_b)=0 v(xdut.xbuf.q3_b)=0 v(xdut.xbuf.q4_b)=0 v(xdut.xbuf.q5_b)=0
.if (hold_vcm == 1)
.ic v(xdut.xbuf.vcm_p)={ic_vcm_p} v(xdut.xbuf.vcm_n)={ic_vcm_n}
.endif

* the bank's switch nodes at their running levels once the seed runs have
* read them: an on unit's nodes rectify down to about 50 mV and an off
* unit's sit near vb, each through 25 kohm, and at slow, -20 C, with the
* 1.8 mA tail they took 30 ns or more to get there from the operating point,
* which moved the amplitude by 0.2 to 0.4 % over a window
.param seed_bank=0
.param ic_a1=0 ic_b1=0 ic_a2=0 ic_b2=0 ic_a3=0 ic_b3=0 ic_a4=0 ic_b4=0
.param ic_a5=0 ic_b5=0 ic_a6=0 ic_b6=0 ic_a7=0 ic_b7=0
.if (seed_bank == 1)
.ic v(xdut.xtank.xbank_a1)={ic_a1} v(xdut.xtank.xbank_b1)={ic_b1}
.ic v(xdut.xtank.xbank_a2)={ic_a2} v(xdut.xtank.xbank_b2)={ic_b2}
.ic v(xdut.xtank.xbank_a3)={ic_a3} v(xdut.xtank.xbank_b3)={ic_b3}
.ic v(xdut.xtank.xbank_a4)={ic_a4} v(xdut.xtank.xbank_b4)={ic_b4}
.ic v(xdut.xtank.xbank_a5)={ic_a5} v(xdut.xtank.xbank_b5)={ic_b5}
.ic v(xdut.xtank.xbank_a6)={ic_a6} v(xdut.xtank.xbank_b6)={ic_b6}
.ic v(xdut.xtank.xbank_a7)={ic_a7} v(xdut.xtank.xbank_b7)={ic_b7}
.endif

.control
set filetype=binary
save v(xdut.outp) v(xdut.outn) v(xdut.xtank.xtail_pg) v(xdut.pbias)
+ v(xdut.xbuf.duty_p) v(xdut.xbuf.duty_n) v(xdut.xbuf.vcm_p) v(xdut.xbuf.vcm_n)
+ v(xdut.xtank.xbank_a1) v(xdut.xtank.xbank_b1) v(xdut.xtank.xbank_a2) v(xdut.xtank.xbank_b2) v(xdut.xtank.xbank_a3) v(xdut.xtank.xbank_b3) v(xdut.xtank.xbank_a4) v(xdut.xtank.xbank_b4) v(xdut.xtank.xbank_a5) v(xdut.xtank.xbank_b5) v(xdut.xtank.xbank_a6) v(xdut.xtank.xbank_b6) v(xdut.xtank.xbank_a7) v(xdut.xtank.xbank_b7)

* MT's gate at pbias, its static value, from the first point of a short run
* under the other seeds, since the plain operating point leaves the duty loop
* free. pg is left unseeded there, because a seeded pg pulls pbias through
* R_F by about a tenth of the seed's error.
alterparam vsupply = 1.2
alterparam seed_pg = 0
reset
tran $&tstep 20p 0 $&tstep
let pbias_static = v(xdut.pbias)[0]
set pg_static = $&pbias_static
alterparam ic_pg = $pg_static
alterparam seed_pg = 1
destroy all

* a long run at code 000 and 1.2 V gives the running common mode, the kick
* that lands the tank on its running amplitude, and the duty loop's running
* point. It takes a 6 ps step, since it reads no frequency. At fast its
* averages over 48 to 56 ns were within 1 mV of those over 72 to 80 ns, and
* the common mode within 1.6 mV.
reset
tran 6p 56n 0 6p
let tank = v(xdut.outp)-v(xdut.outn)
let tank_cm = (v(xdut.outp)+v(xdut.outn))/2
foreach node a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7
  unlet level
  meas tran level avg v(xdut.xtank.xbank_{$node}) from=48n to=56n > /dev/null
  set off_{$node} = $&level
end
meas tran running_cm avg tank_cm from=48n to=56n > /dev/null
set cm_0 = $&running_cm
meas tran kick_high max tank from=0.05n to=0.75n > /dev/null
meas tran kick_low min tank from=0.05n to=0.75n > /dev/null
meas tran run_high max tank from=55.2n to=56n > /dev/null
meas tran run_low min tank from=55.2n to=56n > /dev/null
meas tran duty_p_running avg v(xdut.xbuf.duty_p) from=48n to=56n > /dev/null
meas tran duty_n_running avg v(xdut.xbuf.duty_n) from=48n to=56n > /dev/null
meas tran vcm_p_running avg v(xdut.xbuf.vcm_p) from=48n to=56n > /dev/null
meas tran vcm_n_running avg v(xdut.xbuf.vcm_n) from=48n to=56n > /dev/null
let kick = 2p * (run_high - run_low) / (kick_high - kick_low)
set kick_0 = $&kick
let share = duty_p_running / 1.2
alterparam share_p = $&share
let share = duty_n_running / 1.2
alterparam share_n = $&share
alterparam ic_vcm_p = $&vcm_p_running
alterparam ic_vcm_n = $&vcm_n_running
alterparam hold_vcm = 1
alterparam ic_cm = $&running_cm
destroy all

* the kick that lands code 111 on its running amplitude, from a 48 ns run
* that also gives the on units' switch nodes
alterparam c0 = 1
alterparam c1 = 1
alterparam c2 = 1
reset
tran $&tstep 48n 0 $&tstep
let tank = v(xdut.outp)-v(xdut.outn)
foreach node a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7
  unlet level
  meas tran level avg v(xdut.xtank.xbank_{$node}) from=40n to=48n > /dev/null
  set on_{$node} = $&level
end
* code 111's own running common mode, some 40 mV above code 000's at slow:
* a run started at code 000's stepped it within 0.1 ns, and the step moved
* the switch nodes through the unit capacitors
let tank_cm = (v(xdut.outp)+v(xdut.outn))/2
meas tran running_cm avg tank_cm from=40n to=48n > /dev/null
set cm_1 = $&running_cm
meas tran kick_high max tank from=0.05n to=0.75n > /dev/null
meas tran kick_low min tank from=0.05n to=0.75n > /dev/null
meas tran run_high max tank from=47.2n to=48n > /dev/null
meas tran run_low min tank from=47.2n to=48n > /dev/null
let kick = 2p * (run_high - run_low) / (kick_high - kick_low)
set kick_1 = $&kick
destroy all

foreach millivolts 1080 1140 1200 1260 1320
  alterparam vsupply = $millivolts/1000

  * at each supply MT's gate from pbias, with pg unseeded
  alterparam c0 = 0
  alterparam c1 = 0
  alterparam c2 = 0
  alterparam kick_q = $kick_0
  alterparam seed_pg = 0
  reset
  tran $&tstep 20p 0 $&tstep
  let pbias_static = v(xdut.pbias)[0]
  set pg_static = $&pbias_static
  destroy all
  alterparam seed_pg = 1

  * pbias follows pg through R_F, so the seed corrects the step by the share
  * of it that pbias takes, read from pg seeded 20 mV above pbias. Each tenth
  * of a millivolt left between pg and pbias moves the pushing figure by about
  * 0.7 MHz/V at fast.
  alterparam ic_pg = $pg_static+0.02
  reset
  tran $&tstep 20p 0 $&tstep
  let pull = (v(xdut.pbias)[0] - $pg_static) / 0.02
  set pull = $&pull
  destroy all

  * The step on pg differs between the codes by up to 1.3 mV at slow, so
  * each code gets a short run from the running common mode that gives its
  * step, then the measured run. Code 111's kick, sized at 1.2 V, overshoots
  * its smaller amplitude at 1.08 V, and at slow the tank and pg take about
  * 8 ns to come back, so its step run lasts 12 ns.
  foreach code 0 1
    alterparam c0 = $code
    alterparam c1 = $code
    alterparam c2 = $code
    if $code eq 0
      alterparam ic_a1 = $off_a1
      alterparam ic_b1 = $off_b1
      alterparam ic_a2 = $off_a2
      alterparam ic_b2 = $off_b2
      alterparam ic_a3 = $off_a3
      alterparam ic_b3 = $off_b3
      alterparam ic_a4 = $off_a4
      alterparam ic_b4 = $off_b4
      alterparam ic_a5 = $off_a5
      alterparam ic_b5 = $off_b5
      alterparam ic_a6 = $off_a6
      alterparam ic_b6 = $off_b6
      alterparam ic_a7 = $off_a7
      alterparam ic_b7 = $off_b7
    else
      alterparam ic_a1 = $on_a1
      alterparam ic_b1 = $on_b1
      alterparam ic_a2 = $on_a2
      alterparam ic_b2 = $on_b2
      alterparam ic_a3 = $on_a3
      alterparam ic_b3 = $on_b3
      alterparam ic_a4 = $on_a4
      alterparam ic_b4 = $on_b4
      alterparam ic_a5 = $on_a5
      alterparam ic_b5 = $on_b5
      alterparam ic_a6 = $on_a6
      alterparam ic_b6 = $on_b6
      alterparam ic_a7 = $on_a7
      alterparam ic_b7 = $on_b7
    end
    alterparam seed_bank = 1
    if $code eq 0
      alterparam ic_cm = $cm_0
      alterparam kick_q = $kick_0
      set step_from = 5n
      set step_end = 8n
    else
      alterparam ic_cm = $cm_1
      alterparam kick_q = $kick_1
      set step_from = 9n
      set step_end = 12n
    end
    alterparam ic_pg = $pg_static
    reset
    tran $&tstep $step_end 0 $&tstep
    meas tran pg_running avg v(xdut.xtank.xtail_pg) from=$step_from to=$step_end > /dev/null
    meas tran pbias_running avg v(xdut.pbias) from=$step_from to=$step_end > /dev/null
    let pg_seed = $pg_static + (pbias_running - pg_running) / (1 - $pull)
    alterparam ic_pg = $&pg_seed
    destroy all

    reset
    tran $&tstep 20n 0 $&tstep
    let outp = v(xdut.outp)
    let outn = v(xdut.outn)
    let pg = v(xdut.xtank.xtail_pg)
    let pbias = v(xdut.pbias)
    write pushing_c{$code}{$code}{$code}_v{$millivolts}.raw outp outn pg pbias
    destroy all
  end
end
.endc
