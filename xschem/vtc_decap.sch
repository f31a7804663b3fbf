v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply decoupling, MOS capacitors with series resistance} 0 -460 0 0 0.4 0.4 {}
T {MC1 to MC8: thin-oxide NMOS, 800 x 5u at 2u each, about 100 pF in inversion, 0.8 nF in all. With the supply's 0.5 nH
that sets sqrt(L/C) near 0.8 ohm, and the pin stays under 1 ohm once the resonance is damped. Gate leakage
is about 30 uA at typical and 0.3 mA at fast, 1.32 V and 110 C.} 0 -430 0 0 0.2 0.2 {}
T {Fingers of 2u keep the distributed channel resistance near 15 mohm for the whole array, from the
model's triode resistance over 12 with both ends grounded, so the rppd sets the damping.} 0 -370 0 0 0.2 0.2 {}
T {RS1 to RS8: rppd 50u x 0.7u, about 5 ohm each, 0.63 ohm for the array. The optimum with 0.5 ohm and 0.5 nH
in the source lies near 0.7 ohm, and a little less keeps the pin low near 4 GHz.} 0 -320 0 0 0.2 0.2 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RS1 w=50e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 -170 0 1 {name=l2 lab=gate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MC1 l=2u w=4000u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 80 -60 0 0 {name=l4 lab=gate1}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 120 -60 0 1 {name=l6 lab=vss}
C {capa.sym} 180 -200 0 0 {name=Cwire_gate1 value=5f m=1}
C {lab_pin.sym} 180 -230 0 1 {name=l7 lab=gate1}
C {lab_pin.sym} 180 -170 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RS2 w=50e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -170 0 1 {name=l10 lab=gate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=MC2 l=2u w=4000u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 280 -60 0 0 {name=l12 lab=gate2}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 320 -60 0 1 {name=l14 lab=vss}
C {capa.sym} 380 -200 0 0 {name=Cwire_gate2 value=5f m=1}
C {lab_pin.sym} 380 -230 0 1 {name=l15 lab=gate2}
C {lab_pin.sym} 380 -170 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=RS3 w=50e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 500 -170 0 1 {name=l18 lab=gate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=MC3 l=2u w=4000u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 480 -60 0 0 {name=l20 lab=gate3}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 520 -60 0 1 {name=l22 lab=vss}
C {capa.sym} 580 -200 0 0 {name=Cwire_gate3 value=5f m=1}
C {lab_pin.sym} 580 -230 0 1 {name=l23 lab=gate3}
C {lab_pin.sym} 580 -170 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=RS4 w=50e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 700 -170 0 1 {name=l26 lab=gate4}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MC4 l=2u w=4000u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 680 -60 0 0 {name=l28 lab=gate4}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 720 -60 0 1 {name=l30 lab=vss}
C {capa.sym} 780 -200 0 0 {name=Cwire_gate4 value=5f m=1}
C {lab_pin.sym} 780 -230 0 1 {name=l31 lab=gate4}
C {lab_pin.sym} 780 -170 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=RS5 w=50e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 900 -170 0 1 {name=l34 lab=gate5}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -60 0 0 {name=MC5 l=2u w=4000u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 880 -60 0 0 {name=l36 lab=gate5}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 920 -60 0 1 {name=l38 lab=vss}
C {capa.sym} 980 -200 0 0 {name=Cwire_gate5 value=5f m=1}
C {lab_pin.sym} 980 -230 0 1 {name=l39 lab=gate5}
C {lab_pin.sym} 980 -170 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -200 0 0 {name=RS6 w=50e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1100 -170 0 1 {name=l42 lab=gate6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -60 0 0 {name=MC6 l=2u w=4000u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1080 -60 0 0 {name=l44 lab=gate6}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1120 -60 0 1 {name=l46 lab=vss}
C {capa.sym} 1180 -200 0 0 {name=Cwire_gate6 value=5f m=1}
C {lab_pin.sym} 1180 -230 0 1 {name=l47 lab=gate6}
C {lab_pin.sym} 1180 -170 0 1 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=RS7 w=50e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1300 -170 0 1 {name=l50 lab=gate7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -60 0 0 {name=MC7 l=2u w=4000u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -90 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1280 -60 0 0 {name=l52 lab=gate7}
C {lab_pin.sym} 1320 -30 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1320 -60 0 1 {name=l54 lab=vss}
C {capa.sym} 1380 -200 0 0 {name=Cwire_gate7 value=5f m=1}
C {lab_pin.sym} 1380 -230 0 1 {name=l55 lab=gate7}
C {lab_pin.sym} 1380 -170 0 1 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 -200 0 0 {name=RS8 w=50e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1500 -170 0 1 {name=l58 lab=gate8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -60 0 0 {name=MC8 l=2u w=4000u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1480 -60 0 0 {name=l60 lab=gate8}
C {lab_pin.sym} 1520 -30 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1520 -60 0 1 {name=l62 lab=vss}
C {capa.sym} 1580 -200 0 0 {name=Cwire_gate8 value=5f m=1}
C {lab_pin.sym} 1580 -230 0 1 {name=l63 lab=gate8}
C {lab_pin.sym} 1580 -170 0 1 {name=l64 lab=vss}
T {wire estimates} 150 -130 0 0 0.2 0.2 {}
