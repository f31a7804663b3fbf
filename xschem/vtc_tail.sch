v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail current source with gate noise filter and tail capacitor} 0 -460 0 0 0.4 0.4 {}
T {MT: 108 x 5u at 0.5u, 36 fingers per finger of the bias diode MD, so the mirror ratio is exactly 36 (1.8 mA).
At 1.8 mA the tank stays current limited and MT keeps enough V_SD at 1.08 V that pushing stays under 10 MHz/V at the crossings.} 0 -420 0 0 0.2 0.2 {}
T {R_F: rppd 0.5u x 50u, about 26 kohm. C_F: cap_cmim 80u x 80u, about 9.6 pF, to vdd so that V_SG of MT
holds when vdd moves. The corner sits near 0.5 MHz, so bias settles within 2 us at power-up, and the large C_F
keeps the step of MT's gate charge at start-up small enough for the band window to settle.} 0 -370 0 0 0.2 0.2 {}
T {C_T: cap_cmim 52u x 52u, about 4 pF to vss. Feeds the quad's peak current while MT sits near triode
and holds the tail node still when vdd moves.} 0 -300 0 0 0.2 0.2 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=pbias}
C {iopin.sym} -200 -170 0 0 {name=p4 lab=tail}
C {ipin.sym} -200 -140 0 0 {name=p5 lab=settle}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RF w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 1 {name=l1 lab=pbias}
C {lab_pin.sym} 100 -170 0 1 {name=l2 lab=pg}
C {sg13g2_pr/cap_cmim.sym} 250 -200 0 0 {name=CF model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -230 0 1 {name=l3 lab=pg}
C {lab_pin.sym} 250 -170 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MT l=0.5u w=540u ng=108 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 550 -100 0 0 {name=CT model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 -130 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 550 -70 0 1 {name=l10 lab=vss}
T {Settling switch: joins pg to pbias while settle is high after enable, so that the step of MT's channel charge
is gone before the filter takes over. Small devices, so that their charge at release moves pg by well under 0.1 mV.} 0 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=MSN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 80 240 0 0 {name=l14 lab=settle}
C {lab_pin.sym} 120 270 0 1 {name=l15 lab=pg}
C {lab_pin.sym} 120 240 0 1 {name=l16 lab=vss}
T {MSN: pbias sits near mid-supply, where the switch has little overdrive, so it is 8u to settle pg within the pulse.
MSP helps at the fast corner, where pbias is higher.} 150 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MSP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 380 240 0 0 {name=l18 lab=settle_b}
C {lab_pin.sym} 420 270 0 1 {name=l19 lab=pg}
C {lab_pin.sym} 420 240 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=MPT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 240 0 0 {name=l22 lab=settle}
C {lab_pin.sym} 720 270 0 1 {name=l23 lab=settle_b}
C {lab_pin.sym} 720 240 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MNT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l25 lab=settle_b}
C {lab_pin.sym} 980 240 0 0 {name=l26 lab=settle}
C {lab_pin.sym} 1020 270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 240 0 1 {name=l28 lab=vss}
T {MPT, MNT: local inverter for MSP.} 750 285 0 0 0.2 0.2 {}
