veltankclock core_startup: the drawn core alone from an enable edge at 5 ns, codes 000 and 111

* Only the drawn tank is simulated here, with stand-ins for the cells that
* have no layout. The whole circuit's own start-up, with vtc_bias, vtc_buf,
* vtc_decap and the clock release, is the startup bench of
* signoff/veltankclock.toml.

* supply through its source impedance
vsup vsrc 0 dc {vdd}
rsup vsrc vdd_r 0.5
lsup vdd_r vdd 0.5n

* vtc_decap stand-in, its 740 pF and 0.65 ohm at typical
cdecap vdd decap_r 740p
rdecap decap_r 0 0.65

* enable edge and code, through 200 ohm
.param code=0
ven en_drive 0 pwl(0 0 5n 0 6n {vdd})
ren en_drive en 200
vcode code_drive 0 dc {vdd*code}
rd0 code_drive d0 200
rd1 code_drive d1 200
rd2 code_drive d2 200

xtank outp outn tail en d0 d1 d2 vb pbias settle vdd 0 vtc_tank
xcoil outp outn vtc_coil_model

* vtc_bias stand-in at its sizes, the pbias diode on an ideal sink and the
* vb branch with its en return
isink pbias 0 dc 50u
xmd pbias pbias vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
xmpv vb pbias vdd vdd sg13_lv_pmos w=45u l=0.5u ng=9
xmnv vb vb vb_return 0 sg13_lv_nmos w=12u l=2u ng=1
xmnvs vb_return en 0 0 sg13_lv_nmos w=12u l=0.13u ng=1
xcvb vb 0 cap_cmim w=26e-6 l=26e-6

* vtc_bias's settling pulse rises with en and lasts 190 to 200 ns at the
* three corners, so it covers the whole run.
vsettle settle_drive 0 pulse(0 {vdd} 5.5n 50p 50p 196n 1)
rsettle settle_drive settle 200

* The clock buffer loads each tank node through its 54 fF coupling
* capacitor in series with the pair's gate, about 26 fF.
cbufp outp 0 26f
cbufn outn 0 26f

* wire estimates of the top level
cwire_outp outp 0 40f
cwire_outn outn 0 40f
cwire_pbias pbias 0 5f
cwire_vb vb 0 5f
cwire_settle settle 0 5f

* the tank's thermal charge at the enable edge, as in the startup bench
.param kick=0.117f
ikick outn outp pulse(0 {kick/100p} 5.5n 10p 10p 90p 1)

* Each run stops once the post script has 36 ns after the growth at the
* slow corner, where code 000 peaks about 25 ns and code 111 about 55 ns
* after the edge. reset drops options given before it, so trtol follows it.
.control
set filetype=binary
save v(outp) v(outn) v(en)
foreach code 0 1
  alterparam code = $code
  if $code eq 0
    alterparam kick = 0.117f
    set stop = 70n
  else
    alterparam kick = 0.137f
    set stop = 100n
  end
  reset
  option trtol=40
  tran 10p $stop 0 10p
  rusage all
  let outp = v(outp)
  let outn = v(outn)
  let en = v(en)
  write core_startup_c{$code}{$code}{$code}.raw outp outn en
  destroy all
end
.endc
