v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer: AC-coupled pair, mirror load and inverter taper} 0 -520 0 0 0.4 0.4 {}
C {iopin.sym} -240 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -240 -310 0 0 {name=p4 lab=inn}
C {ipin.sym} -240 -280 0 0 {name=p5 lab=nbias}
C {ipin.sym} -240 -250 0 0 {name=p6 lab=en}
C {opin.sym} -240 -220 0 0 {name=p7 lab=clk}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=CCP model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -330 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 100 -270 0 1 {name=l2 lab=gate_p}
T {CCP, CCN: cap_cmim 7u x 7u, about 74 fF. In series with the
pair gate the tank sees about 23 fF per side.} 150 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -300 0 0 {name=CCN model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 520 -270 0 1 {name=l4 lab=gate_n}
C {sg13g2_pr/rppd.sym} 940 -300 0 0 {name=RBP w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -330 0 1 {name=l5 lab=vcm}
C {lab_pin.sym} 940 -270 0 1 {name=l6 lab=gate_p}
T {RBP, RBN: rppd 0.5u x 80u, about 42 kohm.
Input corner near 40 MHz, no load on the tank.} 990 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 -300 0 0 {name=RBN w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -330 0 1 {name=l7 lab=vcm}
C {lab_pin.sym} 1360 -270 0 1 {name=l8 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -300 0 0 {name=MNR l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 1 {name=l9 lab=cm_ref}
C {lab_pin.sym} 1760 -300 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 1800 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1800 -300 0 1 {name=l12 lab=vss}
T {MNR: 0.4 of the nbias diode, 10 uA.} 1830 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MPR l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 2180 -300 0 0 {name=l14 lab=cm_ref}
C {lab_pin.sym} 2220 -270 0 1 {name=l15 lab=cm_ref}
C {lab_pin.sym} 2220 -300 0 1 {name=l16 lab=vdd}
T {MPR, MPC: 1:1 mirror, 10 uA into the replica.} 2250 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=MPC l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 -40 0 0 {name=l18 lab=cm_ref}
C {lab_pin.sym} 120 -10 0 1 {name=l19 lab=vcm}
C {lab_pin.sym} 120 -40 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -40 0 0 {name=MNC l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -70 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 500 -40 0 0 {name=l22 lab=vcm}
C {lab_pin.sym} 540 -10 0 1 {name=l23 lab=cm_source}
C {lab_pin.sym} 540 -40 0 1 {name=l24 lab=vss}
T {MNC: replica of a pair device at the current density
of the balanced pair, so vcm tracks its V_GS.} 570 5 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 -40 0 0 {name=RR w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -70 0 1 {name=l25 lab=cm_source}
C {lab_pin.sym} 940 -10 0 1 {name=l26 lab=vss}
T {RR: about 15 kohm, 0.15 V under the replica.
This is the tail headroom at every corner.} 990 5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -40 0 0 {name=CCM model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -70 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 1360 -10 0 1 {name=l28 lab=vss}
T {CCM: about 150 fF on vcm.} 1410 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -40 0 0 {name=MT l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -70 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1760 -40 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 1800 -10 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1800 -40 0 1 {name=l32 lab=vss}
T {MT: 12 times the nbias diode, 300 uA.} 1830 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -40 0 0 {name=M1 l=0.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} 2180 -40 0 0 {name=l34 lab=gate_n}
C {lab_pin.sym} 2220 -10 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 2220 -40 0 1 {name=l36 lab=vss}
T {M1, M2: 8u at 0.2u. About 4 mV offset at one sigma,
which costs under 0.3% of duty.} 2250 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=M2 l=0.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l37 lab=amp}
C {lab_pin.sym} 80 220 0 0 {name=l38 lab=gate_p}
C {lab_pin.sym} 120 250 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 120 220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M3 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 540 250 0 1 {name=l43 lab=mirror}
C {lab_pin.sym} 540 220 0 1 {name=l44 lab=vdd}
T {M3, M4: mirror load, 8u at 0.2u. Wide enough that amp
reaches vdd within the half period at the slow corner.} 570 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 220 0 0 {name=M4 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 190 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 920 220 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 960 250 0 1 {name=l47 lab=amp}
C {lab_pin.sym} 960 220 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 220 0 0 {name=MLK l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 190 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1340 220 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1380 250 0 1 {name=l51 lab=amp}
C {lab_pin.sym} 1380 220 0 1 {name=l52 lab=vdd}
T {MLK: about 1 uA. Lifts amp when the tail has no current,
so clk stays low with ibias absent.} 1410 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 220 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 190 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1760 220 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1800 250 0 1 {name=l55 lab=amp}
C {lab_pin.sym} 1800 220 0 1 {name=l56 lab=vdd}
T {MEN: holds amp high, and clk low, while en is low.} 1830 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 220 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 190 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2180 220 0 0 {name=l58 lab=amp}
C {lab_pin.sym} 2220 250 0 1 {name=l59 lab=inv1}
C {lab_pin.sym} 2220 220 0 1 {name=l60 lab=vdd}
T {MP1, MN1: 2:1, sets the threshold on amp.} 2250 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l61 lab=inv1}
C {lab_pin.sym} 80 480 0 0 {name=l62 lab=amp}
C {lab_pin.sym} 120 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=MP2 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 500 480 0 0 {name=l66 lab=inv1}
C {lab_pin.sym} 540 510 0 1 {name=l67 lab=inv2}
C {lab_pin.sym} 540 480 0 1 {name=l68 lab=vdd}
T {Taper: about 2.2 per stage at 2:1,
which keeps each edge well inside
the half period at the slow corner.} 570 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 480 0 0 {name=MN2 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l69 lab=inv2}
C {lab_pin.sym} 920 480 0 0 {name=l70 lab=inv1}
C {lab_pin.sym} 960 510 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 960 480 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 480 0 0 {name=MP3 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 450 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1340 480 0 0 {name=l74 lab=inv2}
C {lab_pin.sym} 1380 510 0 1 {name=l75 lab=inv3}
C {lab_pin.sym} 1380 480 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 480 0 0 {name=MN3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 450 0 1 {name=l77 lab=inv3}
C {lab_pin.sym} 1760 480 0 0 {name=l78 lab=inv2}
C {lab_pin.sym} 1800 510 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1800 480 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 480 0 0 {name=MP4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2180 480 0 0 {name=l82 lab=inv3}
C {lab_pin.sym} 2220 510 0 1 {name=l83 lab=inv4}
C {lab_pin.sym} 2220 480 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=MN4 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l85 lab=inv4}
C {lab_pin.sym} 80 740 0 0 {name=l86 lab=inv3}
C {lab_pin.sym} 120 770 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 120 740 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 740 0 0 {name=MP5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 500 740 0 0 {name=l90 lab=inv4}
C {lab_pin.sym} 540 770 0 1 {name=l91 lab=clk}
C {lab_pin.sym} 540 740 0 1 {name=l92 lab=vdd}
T {MP5, MN5: drive 50 fF with
edges near 40 ps.} 570 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 740 0 0 {name=MN5 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 710 0 1 {name=l93 lab=clk}
C {lab_pin.sym} 920 740 0 0 {name=l94 lab=inv4}
C {lab_pin.sym} 960 770 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 960 740 0 1 {name=l96 lab=vss}
C {capa.sym} 1360 740 0 0 {name=Cwire_gate_p value=2f m=1}
C {lab_pin.sym} 1360 710 0 1 {name=l97 lab=gate_p}
C {lab_pin.sym} 1360 770 0 1 {name=l98 lab=vss}
T {wire estimate} 1410 785 0 0 0.2 0.2 {}
C {capa.sym} 1780 740 0 0 {name=Cwire_gate_n value=2f m=1}
C {lab_pin.sym} 1780 710 0 1 {name=l99 lab=gate_n}
C {lab_pin.sym} 1780 770 0 1 {name=l100 lab=vss}
T {wire estimate} 1830 785 0 0 0.2 0.2 {}
C {capa.sym} 2200 740 0 0 {name=Cwire_tail value=2f m=1}
C {lab_pin.sym} 2200 710 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 2200 770 0 1 {name=l102 lab=vss}
T {wire estimate} 2250 785 0 0 0.2 0.2 {}
C {capa.sym} 100 1000 0 0 {name=Cwire_mirror value=2f m=1}
C {lab_pin.sym} 100 970 0 1 {name=l103 lab=mirror}
C {lab_pin.sym} 100 1030 0 1 {name=l104 lab=vss}
T {wire estimate} 150 1045 0 0 0.2 0.2 {}
C {capa.sym} 520 1000 0 0 {name=Cwire_amp value=2f m=1}
C {lab_pin.sym} 520 970 0 1 {name=l105 lab=amp}
C {lab_pin.sym} 520 1030 0 1 {name=l106 lab=vss}
T {wire estimate} 570 1045 0 0 0.2 0.2 {}
C {capa.sym} 940 1000 0 0 {name=Cwire_inv1 value=2f m=1}
C {lab_pin.sym} 940 970 0 1 {name=l107 lab=inv1}
C {lab_pin.sym} 940 1030 0 1 {name=l108 lab=vss}
T {wire estimate} 990 1045 0 0 0.2 0.2 {}
C {capa.sym} 1360 1000 0 0 {name=Cwire_inv2 value=2f m=1}
C {lab_pin.sym} 1360 970 0 1 {name=l109 lab=inv2}
C {lab_pin.sym} 1360 1030 0 1 {name=l110 lab=vss}
T {wire estimate} 1410 1045 0 0 0.2 0.2 {}
C {capa.sym} 1780 1000 0 0 {name=Cwire_inv3 value=2f m=1}
C {lab_pin.sym} 1780 970 0 1 {name=l111 lab=inv3}
C {lab_pin.sym} 1780 1030 0 1 {name=l112 lab=vss}
T {wire estimate} 1830 1045 0 0 0.2 0.2 {}
C {capa.sym} 2200 1000 0 0 {name=Cwire_inv4 value=2f m=1}
C {lab_pin.sym} 2200 970 0 1 {name=l113 lab=inv4}
C {lab_pin.sym} 2200 1030 0 1 {name=l114 lab=vss}
T {wire estimate} 2250 1045 0 0 0.2 0.2 {}
