* whole-circuit fixture: supply, bias sink, logic drivers and clock load around vtc_top

.param vsupply={vdd} ripple=0 ripple_delay=0
.param en_start=1 en_time=1n en_rise=50p en_final=1
.param ibias_start=1 ibias_time=1n ibias_rise=1n
.param c0=0 c1=0 c2=0
.param step0={c0} step1={c1} step2={c2} step_time=1 step_rise=50p

* supply through its source impedance
vsup vsrc 0 dc {vsupply} ac 1 sin({vsupply} {ripple} 100meg {ripple_delay})
rsup vsrc vsrc_r 0.5
lsup vsrc_r vdd 0.5n

* reference current sink
iib ibias 0 pwl(0 {50u*ibias_start} {ibias_time} {50u*ibias_start} {ibias_time+ibias_rise} 50u)
rib ibias 0 1meg
cib ibias 0 100f

* logic inputs
ven en_drive 0 pwl(0 {vsupply*en_start} {en_time} {vsupply*en_start} {en_time+en_rise} {vsupply*en_final})
ren en_drive en 200
vd0 d0_drive 0 pwl(0 {vsupply*c0} {step_time} {vsupply*c0} {step_time+step_rise} {vsupply*step0})
rd0 d0_drive d0 200
vd1 d1_drive 0 pwl(0 {vsupply*c1} {step_time} {vsupply*c1} {step_time+step_rise} {vsupply*step1})
rd1 d1_drive d1 200
vd2 d2_drive 0 pwl(0 {vsupply*c2} {step_time} {vsupply*c2} {step_time+step_rise} {vsupply*step2})
rd2 d2_drive d2 200

* clock load
cclk clk 0 50f

xdut vdd 0 ibias en d0 d1 d2 clk vtc_top
