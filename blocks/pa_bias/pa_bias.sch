v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=IBIAS}
C {iopin.sym} -200 40 0 0 {name=p1 lab=MIN}
C {iopin.sym} -200 80 0 0 {name=p2 lab=BASE}
C {iopin.sym} -200 120 0 0 {name=p3 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CREF model=cap_cmim spiceprefix=X w=25.77e-6 l=25.77e-6 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l8 lab=IBIAS}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=GND}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RBB model=rppd spiceprefix=X body=GND b=0 m=1 w=1.03e-6 l=0.5e-6}
C {lab_pin.sym} 400 -30 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 400 30 0 0 {name=l11 lab=NF}
C {spiral.sym} 600 0 0 0 {name=LBB spiceprefix=X model=spiral_pa_bias_lbb w=4u s=3u d=40.01u nr_r=2}
C {lab_pin.sym} 600 -30 0 0 {name=l12 lab=NF}
C {lab_pin.sym} 600 30 0 0 {name=l13 lab=BASE}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=GND}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RB model=rppd spiceprefix=X body=GND b=0 m=1 w=2e-6 l=0.5e-6}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=MIN}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=BASE}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CB model=cap_cmim spiceprefix=X w=14.09e-6 l=14.09e-6 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=MIN}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=BASE}
