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
C {opin.sym} -240 -190 0 0 {name=p8 lab=settle}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=RI w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 100 -270 0 1 {name=l2 lab=pbias}
T {RI: rppd 1u x 2u, about 0.6 kohm. The pin reaches the diode through it, so ibias and pbias stay separate nets.} 150 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=MD l=0.5u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 500 -300 0 0 {name=l4 lab=pbias}
C {lab_pin.sym} 540 -270 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 540 -300 0 1 {name=l6 lab=vdd}
T {MD: 3 x 5u at 0.5u, the same fingers as MT in vtc_tail,
so the tail mirror ratio is exactly 36.} 570 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -300 0 0 {name=MPN l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -40 0 0 {name=MPV l=0.5u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 500 -40 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 540 -10 0 1 {name=l21 lab=vb}
C {lab_pin.sym} 540 -40 0 1 {name=l22 lab=vdd}
T {MPV: three times MD, 150 uA into vb. After an enable or a code change
the bank's off units return their lifted switch nodes' charge into vb, and
vb's impedance sets how fast they come back (50 ns at 50 uA, ff and 1.32 V).} 570 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -40 0 0 {name=MNV l=2u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -70 0 1 {name=l23 lab=vb}
C {lab_pin.sym} 920 -40 0 0 {name=l24 lab=vb}
C {lab_pin.sym} 960 -10 0 1 {name=l25 lab=vb_return}
C {lab_pin.sym} 960 -40 0 1 {name=l26 lab=vss}
T {MNV: long diode, vb 0.59 to 0.60 V at 150 uA over the corners. Its source returns through MNVS, so vb rises to vdd while disabled
and the off units' nodes wait there.} 990 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 160 0 0 {name=MNVS l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 130 0 1 {name=l89 lab=vb_return}
C {lab_pin.sym} 920 160 0 0 {name=l90 lab=en}
C {lab_pin.sym} 960 190 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 960 160 0 1 {name=l92 lab=vss}
T {MNVS: vb's own return, about 20 mV at 150 uA, so vb's current stays off en_b.} 990 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -40 0 0 {name=CVB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -70 0 1 {name=l27 lab=vb}
C {lab_pin.sym} 1360 -10 0 1 {name=l28 lab=vss}
T {CVB: about 1 pF. Holds vb against the tank ripple the bank
resistors bring back and the charge each code change draws.} 1410 5 0 0 0.2 0.2 {}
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
T {Settling pulse: settle is high for about 190 ns after en rises or the bias current appears, while vtc_tail joins pg to pbias} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 520 0 0 {name=MPD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 490 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 80 520 0 0 {name=l40 lab=pbias}
C {lab_pin.sym} 120 550 0 1 {name=l41 lab=delay}
C {lab_pin.sym} 120 520 0 1 {name=l42 lab=vdd}
T {MPD: a fifteenth of MD, 3.3 uA, so the pulse
follows the reference and not a resistor.} 150 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 520 0 0 {name=CD model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l43 lab=delay}
C {lab_pin.sym} 520 550 0 1 {name=l44 lab=vss}
T {CD: about 1.2 pF. MPD charges it to the
inverter's threshold in about 190 ns.} 570 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 520 0 0 {name=MNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 490 0 1 {name=l45 lab=delay}
C {lab_pin.sym} 920 520 0 0 {name=l46 lab=en_b}
C {lab_pin.sym} 960 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 960 520 0 1 {name=l48 lab=vss}
T {MNR: empties CD while en is low, so the
pulse is rearmed at every enable.} 990 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 520 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1340 520 0 0 {name=l50 lab=delay}
C {lab_pin.sym} 1380 550 0 1 {name=l51 lab=fresh}
C {lab_pin.sym} 1380 520 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 520 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 490 0 1 {name=l53 lab=fresh}
C {lab_pin.sym} 1760 520 0 0 {name=l54 lab=delay}
C {lab_pin.sym} 1800 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1800 520 0 1 {name=l56 lab=vss}
T {MPI, MNI: fresh is high until delay crosses
the threshold.} 1410 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 780 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 750 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 80 780 0 0 {name=l58 lab=en}
C {lab_pin.sym} 120 810 0 1 {name=l59 lab=settle_b}
C {lab_pin.sym} 120 780 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 500 780 0 0 {name=l62 lab=fresh}
C {lab_pin.sym} 540 810 0 1 {name=l63 lab=settle_b}
C {lab_pin.sym} 540 780 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 780 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 750 0 1 {name=l65 lab=settle_b}
C {lab_pin.sym} 920 780 0 0 {name=l66 lab=en}
C {lab_pin.sym} 960 810 0 1 {name=l67 lab=nand}
C {lab_pin.sym} 960 780 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 780 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 750 0 1 {name=l69 lab=nand}
C {lab_pin.sym} 1340 780 0 0 {name=l70 lab=fresh}
C {lab_pin.sym} 1380 810 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1380 780 0 1 {name=l72 lab=vss}
T {MPA, MPB, MNA, MNB: NAND of en and fresh.} 150 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 780 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 750 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1760 780 0 0 {name=l74 lab=settle_b}
C {lab_pin.sym} 1800 810 0 1 {name=l75 lab=settle}
C {lab_pin.sym} 1800 780 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 780 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 750 0 1 {name=l77 lab=settle}
C {lab_pin.sym} 2180 780 0 0 {name=l78 lab=settle_b}
C {lab_pin.sym} 2220 810 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2220 780 0 1 {name=l80 lab=vss}
T {MPS, MNS: output inverter.} 1830 825 0 0 0.2 0.2 {}
C {capa.sym} 100 1000 0 0 {name=Cwire_delay value=2f m=1}
C {lab_pin.sym} 100 970 0 1 {name=l81 lab=delay}
C {lab_pin.sym} 100 1030 0 1 {name=l82 lab=vss}
C {capa.sym} 520 1000 0 0 {name=Cwire_fresh value=2f m=1}
C {lab_pin.sym} 520 970 0 1 {name=l83 lab=fresh}
C {lab_pin.sym} 520 1030 0 1 {name=l84 lab=vss}
C {capa.sym} 940 1000 0 0 {name=Cwire_nand value=1f m=1}
C {lab_pin.sym} 940 970 0 1 {name=l85 lab=nand}
C {lab_pin.sym} 940 1030 0 1 {name=l86 lab=vss}
C {capa.sym} 1360 1000 0 0 {name=Cwire_settle_b value=2f m=1}
C {lab_pin.sym} 1360 970 0 1 {name=l87 lab=settle_b}
C {lab_pin.sym} 1360 1030 0 1 {name=l88 lab=vss}
C {capa.sym} 1780 1000 0 0 {name=Cwire_idle value=2f m=1}
C {lab_pin.sym} 1780 970 0 1 {name=l93 lab=idle}
C {lab_pin.sym} 1780 1030 0 1 {name=l94 lab=vss}
T {wire estimate} 150 1045 0 0 0.2 0.2 {}
T {Bias detector: idle is high while en is high and no bias current flows, and MNH then keeps CD empty} 0 1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1260 0 0 {name=MPH l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1230 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 80 1260 0 0 {name=l96 lab=en_b}
C {lab_pin.sym} 120 1290 0 1 {name=l97 lab=idle}
C {lab_pin.sym} 120 1260 0 1 {name=l98 lab=vdd}
T {MPH: the weakest pull-up the kit draws (0.15u at 10u), 0.4 to 0.7 uA
while enabled and off while disabled. It is the fixed current that the
bias current is held against.} 150 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=MNK l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l99 lab=idle}
C {lab_pin.sym} 500 1260 0 0 {name=l100 lab=nbias}
C {lab_pin.sym} 540 1290 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 540 1260 0 1 {name=l102 lab=vss}
T {MNK: a small copy of MNN that pulls idle below 0.5 V once ibias
passes 10 uA (fast), 14 uA (tt) or 17 uA (slow), well clear of pin
leakage and of the 50 uA it runs at.} 570 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1260 0 0 {name=MNQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1230 0 1 {name=l103 lab=idle}
C {lab_pin.sym} 920 1260 0 0 {name=l104 lab=en_b}
C {lab_pin.sym} 960 1290 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 960 1260 0 1 {name=l106 lab=vss}
T {MNQ: holds idle low while en is low, so an enable
edge times the pulse through MNR alone, as before.} 990 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1260 0 0 {name=MNH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1230 0 1 {name=l107 lab=delay}
C {lab_pin.sym} 1340 1260 0 0 {name=l108 lab=idle}
C {lab_pin.sym} 1380 1290 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1380 1260 0 1 {name=l110 lab=vss}
T {MNH: the same as MNR. It empties CD while idle is high,
so the pulse also runs when the bias current appears with en high.} 1410 1305 0 0 0.2 0.2 {}
