v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank coil model, 2 nH differential, Q = 10 at 1.8 GHz} 0 -260 0 0 0.4 0.4 {}
T {The coil sits outside the drawn core and has no layout. 2.26 ohm = 2 pi 1.8 GHz 2 nH / 10,
split into two halves so that the model stays symmetric about its midpoint.} 0 -220 0 0 0.2 0.2 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=p}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=n}
C {ind.sym} 100 -100 0 0 {name=L1 value=1n m=1}
C {lab_pin.sym} 100 -130 0 1 {name=l1 lab=p}
C {lab_pin.sym} 100 -70 0 1 {name=l2 lab=a}
C {res.sym} 200 -100 0 0 {name=R1 value=1.13 m=1}
C {lab_pin.sym} 200 -130 0 1 {name=l3 lab=a}
C {lab_pin.sym} 200 -70 0 1 {name=l4 lab=mid}
C {res.sym} 300 -100 0 0 {name=R2 value=1.13 m=1}
C {lab_pin.sym} 300 -130 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 300 -70 0 1 {name=l6 lab=b}
C {ind.sym} 400 -100 0 0 {name=L2 value=1n m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l7 lab=b}
C {lab_pin.sym} 400 -70 0 1 {name=l8 lab=n}
