veltankclock pushing: frequency against supply at codes 000 and 111

.include ../netlist/vtc_top.sp
.include fixture.sp

* differential seed of 10 mV about the tank's common mode
.param ic_cm=0.45
.ic v(xdut.outp)={ic_cm+0.005} v(xdut.outn)={ic_cm-0.005}

.control
set filetype=binary
save v(xdut.outp) v(xdut.outn)

foreach code 0 1
  foreach millivolts 1080 1140 1200 1260 1320
    alterparam c0 = $code
    alterparam c1 = $code
    alterparam c2 = $code
    alterparam vsupply = $millivolts/1000
    alterparam ic_cm = 0.45
    reset

    * common mode from this supply's static point
    op
    let cm = v(xdut.outp)
    alterparam ic_cm = $&cm
    reset

    tran 2p 90n 0 2p
    let outp = v(xdut.outp)
    let outn = v(xdut.outn)
    write pushing_c{$code}{$code}{$code}_v{$millivolts}.raw outp outn
    destroy all
  end
end
.endc
