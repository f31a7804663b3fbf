veltankclock core_startup: the drawn core alone from an enable edge at 20 ns, codes 000 and 111

* supply through its source impedance
vsup vsrc 0 dc {vdd}
rsup vsrc vdd_r 0.5
lsup vdd_r vdd 0.5n

* reference current sink
iib ibias 0 dc 50u
rib ibias 0 1meg
cib ibias 0 100f

* enable edge and code, through 200 ohm
.param code=0
ven en_drive 0 pwl(0 0 20n 0 21n {vdd})
ren en_drive en 200
vcode code_drive 0 dc {vdd*code}
rd0 code_drive d0 200
rd1 code_drive d1 200
rd2 code_drive d2 200

xtank outp outn tail en d0 d1 d2 vb pbias settle vdd 0 vtc_tank
xcoil outp outn vtc_coil
xbias vdd 0 ibias en pbias nbias vb settle vtc_bias
xdecap vdd 0 vtc_decap

* The clock buffer loads each tank node through its 54 fF coupling
* capacitor in series with the pair's gate, about 26 fF.
cbufp outp 0 26f
cbufn outn 0 26f

* wire estimates of the top level
cwire_outp outp 0 40f
cwire_outn outn 0 40f
cwire_pbias pbias 0 5f
cwire_nbias nbias 0 5f
cwire_vb vb 0 5f
cwire_settle settle 0 5f

* the tank's thermal charge at the enable edge, as in the startup bench
.param kick=0.117f
ikick outn outp pulse(0 {kick/100p} 20.5n 10p 10p 90p 1)

.control
set filetype=binary
save v(outp) v(outn) v(en)
foreach code 0 1
  alterparam code = $code
  if $code eq 0
    alterparam kick = 0.117f
  else
    alterparam kick = 0.137f
  end
  reset
  tran 6p 180n 0 6p
  let outp = v(outp)
  let outn = v(outn)
  let en = v(en)
  write core_startup_c{$code}{$code}{$code}.raw outp outn en
  destroy all
end
.endc
