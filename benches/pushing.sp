veltankclock pushing: frequency against supply at codes 000 and 111

.include ../netlist/vtc_top.sp
.include fixture.sp

* maximum step, 2 ps in every sign-off run (1 ps only for the step check)
.param tstep=2p
.csparam tstep={tstep}

* differential seed of 10 mV about the tank's common mode
.param ic_cm=0.45
.ic v(xdut.outp)={ic_cm+0.005} v(xdut.outn)={ic_cm-0.005}

.control
set filetype=binary
save v(xdut.outp) v(xdut.outn)

* common mode from the static point, then the running common mode from a
* short run at the first code, so each run starts with no common-mode step
op
let cm = v(xdut.outp)
alterparam ic_cm = $&cm
reset
tran $&tstep 20n 0 $&tstep
let tank_cm = (v(xdut.outp)+v(xdut.outn))/2
meas tran running_cm avg tank_cm from=12n to=20n
alterparam ic_cm = $&running_cm
destroy all


foreach code 0 1
  foreach millivolts 1080 1140 1200 1260 1320
    alterparam c0 = $code
    alterparam c1 = $code
    alterparam c2 = $code
    alterparam vsupply = $millivolts/1000
    reset

    tran $&tstep 60n 0 $&tstep
    let outp = v(xdut.outp)
    let outn = v(xdut.outn)
    write pushing_c{$code}{$code}{$code}_v{$millivolts}.raw outp outn
    destroy all
  end
end
.endc
