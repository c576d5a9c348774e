v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=BASE}
C {iopin.sym} -200 40 0 0 {name=p1 lab=COL}
C {iopin.sym} -200 80 0 0 {name=p2 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=COL}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=BASE}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=COL}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=BASE}
C {lab_pin.sym} 220 30 0 0 {name=l9 lab=GND}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=COL}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=BASE}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=GND}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=GND}
