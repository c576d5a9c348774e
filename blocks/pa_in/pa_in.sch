v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=RFIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=MIN}
C {iopin.sym} -200 80 0 0 {name=p2 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CDC model=cap_cmim spiceprefix=X w=14.09e-6 l=14.09e-6 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=RFIN}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=N1}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CIM1 model=cap_cmim spiceprefix=X w=15.05e-6 l=15.05e-6 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=N1}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=GND}
C {spiral.sym} 400 0 0 0 {name=LIM spiceprefix=X model=spiral_pa_in_lim w=6u s=3u d=60.99u nr_r=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=N1}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=MIN}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CIM2 model=cap_cmim spiceprefix=X w=11.83e-6 l=11.83e-6 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=MIN}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=GND}
