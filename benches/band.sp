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
save v(xdut.outp) v(xdut.outn) v(clk) v(vdd) v(xdut.tail) vsup#branch v(xdut.xtank.xtail_pg) v(xdut.pbias)
+ v(xdut.xtank.xbank_a1) v(xdut.xtank.xbank_b1) v(xdut.xtank.xbank_a2) v(xdut.xtank.xbank_b2) v(xdut.xtank.xbank_a3) v(xdut.xtank.xbank_b3) v(xdut.xtank.xbank_a4) v(xdut.xtank.xbank_b4) v(xdut.xtank.xbank_a5) v(xdut.xtank.xbank_b5) v(xdut.xtank.xbank_a6) v(xdut.xtank.xbank_b6) v(xdut.xtank.xbank_a7) v(xdut.xtank.xbank_b7)

* common mode from the static point, then the running common mode from a
* short run at code 000, so each run starts with no common-mode step
op
let cm = v(xdut.outp)
alterparam ic_cm = $&cm
let pg_static = v(xdut.xtank.xtail_pg)
set pg_static = $&pg_static
alterparam ic_pg = $pg_static
* It runs on to 48 ns, where the off units' switch nodes are read.
reset
tran $&tstep 48n 0 $&tstep
let tank = v(xdut.outp)-v(xdut.outn)
let tank_cm = (v(xdut.outp)+v(xdut.outn))/2
foreach node a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7
  unlet level
  meas tran level avg v(xdut.xtank.xbank_{$node}) from=40n to=48n > /dev/null
  set off_{$node} = $&level
end
meas tran running_cm avg tank_cm from=40n to=48n > /dev/null
set cm_000 = $&running_cm
meas tran kick_high max tank from=0.05n to=0.75n > /dev/null
meas tran kick_low min tank from=0.05n to=0.75n > /dev/null
meas tran run_high max tank from=47.2n to=48n > /dev/null
meas tran run_low min tank from=47.2n to=48n > /dev/null
let kick = 2p * (run_high - run_low) / (kick_high - kick_low)
set kick_000 = $&kick
let amp = run_high - run_low
set amp_000 = $&amp
alterparam ic_cm = $&running_cm
destroy all

* a second short run at code 111 from that common mode gives the step on pg
alterparam c0 = 1
alterparam c1 = 1
alterparam c2 = 1
* It also runs on to 48 ns, where the on units' switch nodes are read.
reset
tran $&tstep 48n 0 $&tstep
let tank = v(xdut.outp)-v(xdut.outn)
foreach node a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7
  unlet level
  meas tran level avg v(xdut.xtank.xbank_{$node}) from=40n to=48n > /dev/null
  set on_{$node} = $&level
end
let tank_cm = (v(xdut.outp)+v(xdut.outn))/2
meas tran running_cm avg tank_cm from=40n to=48n > /dev/null
set cm_111 = $&running_cm
meas tran pg_running avg v(xdut.xtank.xtail_pg) from=5n to=8n > /dev/null
meas tran pbias_running avg v(xdut.pbias) from=5n to=8n > /dev/null
meas tran kick_high max tank from=0.05n to=0.75n > /dev/null
meas tran kick_low min tank from=0.05n to=0.75n > /dev/null
meas tran run_high max tank from=47.2n to=48n > /dev/null
meas tran run_low min tank from=47.2n to=48n > /dev/null
let pg_seed = pbias_running + $pg_static - pg_running
alterparam ic_pg = $&pg_seed
let kick = 2p * (run_high - run_low) / (kick_high - kick_low)
set kick_111 = $&kick
let amp = run_high - run_low
set amp_111 = $&amp
destroy all

* The tank takes a kick differently once the common mode and the switch
* nodes are seeded, so a 1 ns run at each end of the band under those seeds
* scales its kick onto the amplitude that the seed run ended on. Without it
* the code-111 kick landed 12 % high at slow, -20 C.
foreach code 0 1
  alterparam c0 = $code
  alterparam c1 = $code
  alterparam c2 = $code
  if $code eq 0
    alterparam ic_cm = $cm_000
    alterparam kick_q = $kick_000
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
    alterparam ic_cm = $cm_111
    alterparam kick_q = $kick_111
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
  reset
  tran $&tstep 1n 0 $&tstep
  let tank = v(xdut.outp)-v(xdut.outn)
  meas tran start_high max tank from=0.05n to=0.75n > /dev/null
  meas tran start_low min tank from=0.05n to=0.75n > /dev/null
  if $code eq 0
    let kick = $kick_000 * $amp_000 / (start_high - start_low)
    set kick_000 = $&kick
  else
    let kick = $kick_111 * $amp_111 / (start_high - start_low)
    set kick_111 = $&kick
  end
  destroy all
end

* kick for each code, the charge that lands the tank on the amplitude that
* the end of the seed runs reached, interpolated over the code between 000
* and 111 (the units add capacitance in proportion to the code), and the
* running common mode, interpolated the same way. The common mode falls
* with the amplitude, by 44 mV from code 000 to code 111 at slow, -20 C; a
* run started at code 000's common mode stepped it within 0.1 ns, the step
* coupled through the unit capacitors onto the switch nodes, and their
* 25 kohm return then moved the amplitude over the window.

foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam c0 = $b0
      alterparam c1 = $b1
      alterparam c2 = $b2
      let share = ($b0 + 2 * $b1 + 4 * $b2) / 7
      let kick = $kick_000 + share * ($kick_111 - $kick_000)
      set kick = $&kick
      let cm = $cm_000 + share * ($cm_111 - $cm_000)
      set cm = $&cm
      destroy all
      alterparam kick_q = $kick
      alterparam ic_cm = $cm
      * unit 1 on d0, units 2 and 3 on d1, units 4 to 7 on d2
      if $b0 eq 1
        alterparam ic_a1 = $on_a1
        alterparam ic_b1 = $on_b1
      else
        alterparam ic_a1 = $off_a1
        alterparam ic_b1 = $off_b1
      end
      if $b1 eq 1
        alterparam ic_a2 = $on_a2
        alterparam ic_b2 = $on_b2
        alterparam ic_a3 = $on_a3
        alterparam ic_b3 = $on_b3
      else
        alterparam ic_a2 = $off_a2
        alterparam ic_b2 = $off_b2
        alterparam ic_a3 = $off_a3
        alterparam ic_b3 = $off_b3
      end
      if $b2 eq 1
        alterparam ic_a4 = $on_a4
        alterparam ic_b4 = $on_b4
        alterparam ic_a5 = $on_a5
        alterparam ic_b5 = $on_b5
        alterparam ic_a6 = $on_a6
        alterparam ic_b6 = $on_b6
        alterparam ic_a7 = $on_a7
        alterparam ic_b7 = $on_b7
      else
        alterparam ic_a4 = $off_a4
        alterparam ic_b4 = $off_b4
        alterparam ic_a5 = $off_a5
        alterparam ic_b5 = $off_b5
        alterparam ic_a6 = $off_a6
        alterparam ic_b6 = $off_b6
        alterparam ic_a7 = $off_a7
        alterparam ic_b7 = $off_b7
      end
      alterparam seed_bank = 1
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
