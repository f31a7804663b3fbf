v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled quad with NMOS foot switch} 0 -420 0 0 0.4 0.4 {}
T {PMOS pair: sources and n-well on tail, so the well follows the tail and the supply does not reach it} 0 -380 0 0 0.25 0.25 {}
T {MP1, MP2: 60 x 5u at minimum length. At slow, -20 C and 1.08 V the static V_GS + V_SG meets the supply and MT is in triode,
so the quad's width sets the static current. With MN at 240u that is about 0.35 mA per side and a static loop gain near 1.5 on the coil's R_p.} 0 -340 0 0 0.2 0.2 {}
T {MN1, MN2: 48 x 5u at minimum length. NMOS width buys more gm per unit of capacitance, so it grew more than the PMOS.
The quad is near 0.67 pF differential, inside the 0.7 pF budget.} 0 60 0 0 0.2 0.2 {}
T {MF: 20 x 5u, about 40 mV at 2.5 mA, so the foot costs little headroom. Gate on en.} 0 200 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=outn}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=tail}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=en}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MP1 l=0.13u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 120 -170 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 120 -200 0 1 {name=l4 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2 l=0.13u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 420 -170 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN1 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 120 30 0 1 {name=l11 lab=foot}
C {lab_pin.sym} 120 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=foot}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 140 0 0 {name=MF l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 110 0 1 {name=l17 lab=foot}
C {lab_pin.sym} 230 140 0 0 {name=l18 lab=en}
C {lab_pin.sym} 270 170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 270 140 0 1 {name=l20 lab=vss}
