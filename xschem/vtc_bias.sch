v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: tail mirror diode, nbias, bank bias and enable} 0 -520 0 0 0.4 0.4 {}
C {iopin.sym} -240 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -240 -340 0 0 {name=p3 lab=ibias}
C {ipin.sym} -240 -310 0 0 {name=p4 lab=en}
C {opin.sym} -240 -280 0 0 {name=p5 lab=pbias}
C {opin.sym} -240 -250 0 0 {name=p6 lab=nbias}
C {opin.sym} -240 -220 0 0 {name=p7 lab=vb}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=RI w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 100 -270 0 1 {name=l2 lab=pbias}
T {RI: rppd 1u x 2u, about 0.6 kohm. The pin reaches the diode through it, so ibias and pbias stay separate nets.} 150 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=MD l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 500 -300 0 0 {name=l4 lab=pbias}
C {lab_pin.sym} 540 -270 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 540 -300 0 1 {name=l6 lab=vdd}
T {MD: 2 x 5u at 0.5u, the same fingers as MT in vtc_tail,
so the tail mirror ratio is exactly 50.} 570 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -300 0 0 {name=MPN l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -330 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l8 lab=pbias}
C {lab_pin.sym} 960 -270 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 960 -300 0 1 {name=l10 lab=vdd}
T {MPN: half of MD, 25 uA into the nbias diode.} 990 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -300 0 0 {name=MNN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} 1340 -300 0 0 {name=l12 lab=nbias}
C {lab_pin.sym} 1380 -270 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1380 -300 0 1 {name=l14 lab=vss}
T {MNN: nbias diode, 2u at 0.5u, about 0.48 V at 25 uA.
The buffer mirrors its tail and input bias from it.} 1410 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MNPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l15 lab=nbias}
C {lab_pin.sym} 80 -40 0 0 {name=l16 lab=en_b}
C {lab_pin.sym} 120 -10 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 120 -40 0 1 {name=l18 lab=vss}
T {MNPD: pulls nbias to vss while en is low,
so the buffer draws nothing. pbias stays up.} 150 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -40 0 0 {name=MPV l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 500 -40 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 540 -10 0 1 {name=l21 lab=vb}
C {lab_pin.sym} 540 -40 0 1 {name=l22 lab=vdd}
T {MPV: a tenth of MD, 5 uA for vb.} 570 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -40 0 0 {name=MNV l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -70 0 1 {name=l23 lab=vb}
C {lab_pin.sym} 920 -40 0 0 {name=l24 lab=vb}
C {lab_pin.sym} 960 -10 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 960 -40 0 1 {name=l26 lab=vss}
T {MNV: long diode, about 0.6 V at 5 uA,
referred to vss and not to vdd.} 990 5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -40 0 0 {name=CVB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -70 0 1 {name=l27 lab=vb}
C {lab_pin.sym} 1360 -10 0 1 {name=l28 lab=vss}
T {CVB: about 150 fF. Holds vb against the tank
ripple that the bank resistors bring back.} 1410 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 80 220 0 0 {name=l30 lab=en}
C {lab_pin.sym} 120 250 0 1 {name=l31 lab=en_b}
C {lab_pin.sym} 120 220 0 1 {name=l32 lab=vdd}
T {MPE, MNE: enable inverter, minimum length.} 150 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l33 lab=en_b}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=en}
C {lab_pin.sym} 540 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l36 lab=vss}
C {capa.sym} 940 220 0 0 {name=Cwire_en_b value=2f m=1}
C {lab_pin.sym} 940 190 0 1 {name=l37 lab=en_b}
C {lab_pin.sym} 940 250 0 1 {name=l38 lab=vss}
T {wire estimate} 990 265 0 0 0.2 0.2 {}
