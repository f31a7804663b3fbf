v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer: AC-coupled pair, mirror load, inverter taper and duty loop} 0 -520 0 0 0.4 0.4 {}
T {With en high and a still tank, the duty loop drives the pair back and forth across its threshold,
and clk toggles near 50 MHz until the tank swing takes over. Only en and ibias hold clk low.} 0 -470 0 0 0.25 0.25 {}
C {iopin.sym} -240 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -240 -310 0 0 {name=p4 lab=inn}
C {ipin.sym} -240 -280 0 0 {name=p5 lab=nbias}
C {ipin.sym} -240 -250 0 0 {name=p6 lab=en}
C {opin.sym} -240 -220 0 0 {name=p7 lab=clk}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=CCP model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -330 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 100 -270 0 1 {name=l2 lab=gate_p}
T {CCP, CCN: cap_cmim 6u x 6u, about 54 fF. In series with the
pair gate the tank sees about 26 fF per side.} 150 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -300 0 0 {name=CCN model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 520 -270 0 1 {name=l4 lab=gate_n}
C {sg13g2_pr/rppd.sym} 940 -300 0 0 {name=RBP w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -330 0 1 {name=l5 lab=vcm_p}
C {lab_pin.sym} 940 -270 0 1 {name=l6 lab=gate_p}
T {RBP, RBN: rppd 0.5u x 40u, about 20 kohm.
Input corner near 80 MHz, no load on the tank.} 990 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 -300 0 0 {name=RBN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -330 0 1 {name=l7 lab=vcm_n}
C {lab_pin.sym} 1360 -270 0 1 {name=l8 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -300 0 0 {name=MNR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 1 {name=l9 lab=cm_ref}
C {lab_pin.sym} 1760 -300 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 1800 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1800 -300 0 1 {name=l12 lab=vss}
T {MNR: half of the nbias diode, 12.5 uA.} 1830 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MPR l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 2180 -300 0 0 {name=l14 lab=cm_ref}
C {lab_pin.sym} 2220 -270 0 1 {name=l15 lab=cm_ref}
C {lab_pin.sym} 2220 -300 0 1 {name=l16 lab=vdd}
T {MPR, MPCP, MPCN: 1:1 mirror, 12.5 uA into each replica.} 2250 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=MPCP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 -40 0 0 {name=l18 lab=cm_ref}
C {lab_pin.sym} 120 -10 0 1 {name=l19 lab=vcm_p}
C {lab_pin.sym} 120 -40 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -40 0 0 {name=MPCN l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 500 -40 0 0 {name=l22 lab=cm_ref}
C {lab_pin.sym} 540 -10 0 1 {name=l23 lab=vcm_n}
C {lab_pin.sym} 540 -40 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -40 0 0 {name=MNCP l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -70 0 1 {name=l25 lab=vcm_p}
C {lab_pin.sym} 920 -40 0 0 {name=l26 lab=vcm_p}
C {lab_pin.sym} 960 -10 0 1 {name=l27 lab=cm_source_p}
C {lab_pin.sym} 960 -40 0 1 {name=l28 lab=vss}
T {MNCP, MNCN: replicas of a pair device near the current
density of the balanced pair, so vcm tracks its V_GS.} 990 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -40 0 0 {name=MNCN l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -70 0 1 {name=l29 lab=vcm_n}
C {lab_pin.sym} 1340 -40 0 0 {name=l30 lab=vcm_n}
C {lab_pin.sym} 1380 -10 0 1 {name=l31 lab=cm_source_n}
C {lab_pin.sym} 1380 -40 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 1780 -40 0 0 {name=RRP w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 -70 0 1 {name=l33 lab=cm_source_p}
C {lab_pin.sym} 1780 -10 0 1 {name=l34 lab=vss}
T {RRP, RRN: about 15 kohm, 0.15 V under each replica.
This keeps the tail headroom at every corner.} 1830 5 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -40 0 0 {name=RRN w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -70 0 1 {name=l35 lab=cm_source_n}
C {lab_pin.sym} 2200 -10 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 220 0 0 {name=CCMP model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 190 0 1 {name=l37 lab=vcm_p}
C {lab_pin.sym} 100 250 0 1 {name=l38 lab=vss}
T {CCMP, CCMN: about 50 fF. Small, so the duty loop
keeps its phase margin.} 150 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=CCMN model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l39 lab=vcm_n}
C {lab_pin.sym} 520 250 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 220 0 0 {name=MT l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 190 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 920 220 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 960 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 960 220 0 1 {name=l44 lab=vss}
T {MT: 12 times the nbias diode, 300 uA.} 990 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 220 0 0 {name=M1 l=0.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 190 0 1 {name=l45 lab=mirror}
C {lab_pin.sym} 1340 220 0 0 {name=l46 lab=gate_n}
C {lab_pin.sym} 1380 250 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1380 220 0 1 {name=l48 lab=vss}
T {M1, M2: 8u at 0.2u. The duty loop removes
their offset, so the gate stays small for the tank.} 1410 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 220 0 0 {name=M2 l=0.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 190 0 1 {name=l49 lab=amp}
C {lab_pin.sym} 1760 220 0 0 {name=l50 lab=gate_p}
C {lab_pin.sym} 1800 250 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1800 220 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 220 0 0 {name=M3 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 190 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2180 220 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 2220 250 0 1 {name=l55 lab=mirror}
C {lab_pin.sym} 2220 220 0 1 {name=l56 lab=vdd}
T {M3, M4: mirror load, 8u at 0.2u. Wide enough that amp
reaches vdd within the half period at the slow corner.} 2250 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=M4 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 80 480 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 120 510 0 1 {name=l59 lab=amp}
C {lab_pin.sym} 120 480 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=MLK l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 500 480 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 540 510 0 1 {name=l63 lab=amp}
C {lab_pin.sym} 540 480 0 1 {name=l64 lab=vdd}
T {MLK: about 3 uA. Lifts amp when the tail has no current,
so clk stays low with ibias absent.} 570 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 480 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 920 480 0 0 {name=l66 lab=en}
C {lab_pin.sym} 960 510 0 1 {name=l67 lab=amp}
C {lab_pin.sym} 960 480 0 1 {name=l68 lab=vdd}
T {MEN: holds amp high, and clk low, while en is low.} 990 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 480 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 450 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1340 480 0 0 {name=l70 lab=amp}
C {lab_pin.sym} 1380 510 0 1 {name=l71 lab=inv1}
C {lab_pin.sym} 1380 480 0 1 {name=l72 lab=vdd}
T {MP1, MN1: 2:1, the threshold on amp.} 1410 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 480 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 450 0 1 {name=l73 lab=inv1}
C {lab_pin.sym} 1760 480 0 0 {name=l74 lab=amp}
C {lab_pin.sym} 1800 510 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1800 480 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 480 0 0 {name=MP2 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2180 480 0 0 {name=l78 lab=inv1}
C {lab_pin.sym} 2220 510 0 1 {name=l79 lab=inv2}
C {lab_pin.sym} 2220 480 0 1 {name=l80 lab=vdd}
T {Taper: about 2.2 per stage at 2:1, which keeps
each edge well inside the half period at the slow corner.} 2250 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=MN2 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l81 lab=inv2}
C {lab_pin.sym} 80 740 0 0 {name=l82 lab=inv1}
C {lab_pin.sym} 120 770 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 120 740 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 740 0 0 {name=MP3 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 500 740 0 0 {name=l86 lab=inv2}
C {lab_pin.sym} 540 770 0 1 {name=l87 lab=inv3}
C {lab_pin.sym} 540 740 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 740 0 0 {name=MN3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 710 0 1 {name=l89 lab=inv3}
C {lab_pin.sym} 920 740 0 0 {name=l90 lab=inv2}
C {lab_pin.sym} 960 770 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 960 740 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 740 0 0 {name=MP4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 710 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1340 740 0 0 {name=l94 lab=inv3}
C {lab_pin.sym} 1380 770 0 1 {name=l95 lab=inv4}
C {lab_pin.sym} 1380 740 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 740 0 0 {name=MN4 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 710 0 1 {name=l97 lab=inv4}
C {lab_pin.sym} 1760 740 0 0 {name=l98 lab=inv3}
C {lab_pin.sym} 1800 770 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1800 740 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 740 0 0 {name=MP5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 710 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2180 740 0 0 {name=l102 lab=inv4}
C {lab_pin.sym} 2220 770 0 1 {name=l103 lab=clk}
C {lab_pin.sym} 2220 740 0 1 {name=l104 lab=vdd}
T {MP5, MN5: drive 50 fF with edges near 25 ps.} 2250 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MN5 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l105 lab=clk}
C {lab_pin.sym} 80 1000 0 0 {name=l106 lab=inv4}
C {lab_pin.sym} 120 1030 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 120 1000 0 1 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=RAP w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 1 {name=l109 lab=clk}
C {lab_pin.sym} 520 1030 0 1 {name=l110 lab=duty_p}
T {RAP, CAP, RAN, CAN: about 100 kohm and 300 fF,
a 30 ns average of clk and of its complement inv4.} 570 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 1000 0 0 {name=CAP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 970 0 1 {name=l111 lab=duty_p}
C {lab_pin.sym} 940 1030 0 1 {name=l112 lab=vss}
C {sg13g2_pr/rppd.sym} 1360 1000 0 0 {name=RAN w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 970 0 1 {name=l113 lab=inv4}
C {lab_pin.sym} 1360 1030 0 1 {name=l114 lab=duty_n}
C {sg13g2_pr/cap_cmim.sym} 1780 1000 0 0 {name=CAN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1780 970 0 1 {name=l115 lab=duty_n}
C {lab_pin.sym} 1780 1030 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=ME1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l117 lab=vcm_p}
C {lab_pin.sym} 2180 1000 0 0 {name=l118 lab=duty_p}
C {lab_pin.sym} 2220 1030 0 1 {name=l119 lab=error_tail}
C {lab_pin.sym} 2220 1000 0 1 {name=l120 lab=vss}
T {ME1, ME2: duty error pair, 2u at 1u for a few mV of offset.
It steers current out of the replicas, which moves
the gate bias of the side that is high too long.} 2250 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1260 0 0 {name=ME2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1230 0 1 {name=l121 lab=vcm_n}
C {lab_pin.sym} 80 1260 0 0 {name=l122 lab=duty_n}
C {lab_pin.sym} 120 1290 0 1 {name=l123 lab=error_tail}
C {lab_pin.sym} 120 1260 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=MET l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l125 lab=error_tail}
C {lab_pin.sym} 500 1260 0 0 {name=l126 lab=nbias}
C {lab_pin.sym} 540 1290 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 540 1260 0 1 {name=l128 lab=vss}
T {MET: 5 uA, sets the loop gain near 5.} 570 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1260 0 0 {name=MEQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1230 0 1 {name=l129 lab=duty_p}
C {lab_pin.sym} 920 1260 0 0 {name=l130 lab=en}
C {lab_pin.sym} 960 1290 0 1 {name=l131 lab=duty_n}
C {lab_pin.sym} 960 1260 0 1 {name=l132 lab=vdd}
T {MEQ: joins the two averages while en is low,
so the loop starts from half of vdd.} 990 1305 0 0 0.2 0.2 {}
C {capa.sym} 1360 1260 0 0 {name=Cwire_gate_p value=2f m=1}
C {lab_pin.sym} 1360 1230 0 1 {name=l133 lab=gate_p}
C {lab_pin.sym} 1360 1290 0 1 {name=l134 lab=vss}
T {wire estimate} 1410 1305 0 0 0.2 0.2 {}
C {capa.sym} 1780 1260 0 0 {name=Cwire_gate_n value=2f m=1}
C {lab_pin.sym} 1780 1230 0 1 {name=l135 lab=gate_n}
C {lab_pin.sym} 1780 1290 0 1 {name=l136 lab=vss}
T {wire estimate} 1830 1305 0 0 0.2 0.2 {}
C {capa.sym} 2200 1260 0 0 {name=Cwire_tail value=2f m=1}
C {lab_pin.sym} 2200 1230 0 1 {name=l137 lab=tail}
C {lab_pin.sym} 2200 1290 0 1 {name=l138 lab=vss}
T {wire estimate} 2250 1305 0 0 0.2 0.2 {}
C {capa.sym} 100 1520 0 0 {name=Cwire_mirror value=2f m=1}
C {lab_pin.sym} 100 1490 0 1 {name=l139 lab=mirror}
C {lab_pin.sym} 100 1550 0 1 {name=l140 lab=vss}
T {wire estimate} 150 1565 0 0 0.2 0.2 {}
C {capa.sym} 520 1520 0 0 {name=Cwire_amp value=2f m=1}
C {lab_pin.sym} 520 1490 0 1 {name=l141 lab=amp}
C {lab_pin.sym} 520 1550 0 1 {name=l142 lab=vss}
T {wire estimate} 570 1565 0 0 0.2 0.2 {}
C {capa.sym} 940 1520 0 0 {name=Cwire_inv1 value=2f m=1}
C {lab_pin.sym} 940 1490 0 1 {name=l143 lab=inv1}
C {lab_pin.sym} 940 1550 0 1 {name=l144 lab=vss}
T {wire estimate} 990 1565 0 0 0.2 0.2 {}
C {capa.sym} 1360 1520 0 0 {name=Cwire_inv2 value=2f m=1}
C {lab_pin.sym} 1360 1490 0 1 {name=l145 lab=inv2}
C {lab_pin.sym} 1360 1550 0 1 {name=l146 lab=vss}
T {wire estimate} 1410 1565 0 0 0.2 0.2 {}
C {capa.sym} 1780 1520 0 0 {name=Cwire_inv3 value=2f m=1}
C {lab_pin.sym} 1780 1490 0 1 {name=l147 lab=inv3}
C {lab_pin.sym} 1780 1550 0 1 {name=l148 lab=vss}
T {wire estimate} 1830 1565 0 0 0.2 0.2 {}
C {capa.sym} 2200 1520 0 0 {name=Cwire_inv4 value=2f m=1}
C {lab_pin.sym} 2200 1490 0 1 {name=l149 lab=inv4}
C {lab_pin.sym} 2200 1550 0 1 {name=l150 lab=vss}
T {wire estimate} 2250 1565 0 0 0.2 0.2 {}
C {capa.sym} 100 1780 0 0 {name=Cwire_error_tail value=2f m=1}
C {lab_pin.sym} 100 1750 0 1 {name=l151 lab=error_tail}
C {lab_pin.sym} 100 1810 0 1 {name=l152 lab=vss}
T {wire estimate} 150 1825 0 0 0.2 0.2 {}
