v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=COL}
C {iopin.sym} -200 40 0 0 {name=p1 lab=RFOUT}
C {iopin.sym} -200 80 0 0 {name=p2 lab=VCC}
C {iopin.sym} -200 120 0 0 {name=p3 lab=GND}
C {spiral.sym} 0 0 0 0 {name=LP spiceprefix=X model=spiral_pa_ab_load_lp w=6u s=3u d=44.08u nr_r=2}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=COL}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=VCC}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CS model=cap_cmim spiceprefix=X w=13.69e-6 l=13.69e-6 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=COL}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=RFOUT}
C {spiral.sym} 400 0 0 0 {name=LO spiceprefix=X model=spiral_pa_ab_load_lo w=6u s=3u d=27.08u nr_r=2}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=RFOUT}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CDEC model=cap_cmim spiceprefix=X w=44.67e-6 l=44.67e-6 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l12 lab=VCC}
C {lab_pin.sym} 600 30 0 0 {name=l13 lab=GND}
