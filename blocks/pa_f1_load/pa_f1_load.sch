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
C {spiral.sym} 0 0 0 0 {name=LP1 spiceprefix=X model=spiral_pa_f1_load_lp1 w=15u s=3u d=32.64u nr_r=1}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=COL}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=P1}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CP1 model=cap_cmim spiceprefix=X w=12.66e-6 l=12.66e-6 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=COL}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=P1}
C {spiral.sym} 400 0 0 0 {name=LP2 spiceprefix=X model=spiral_pa_f1_load_lp2 w=8u s=3u d=20.33u nr_r=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=P1}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=P2}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CP2 model=cap_cmim spiceprefix=X w=8.01e-6 l=8.01e-6 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l12 lab=P1}
C {lab_pin.sym} 600 30 0 0 {name=l13 lab=P2}
C {spiral.sym} 800 0 0 0 {name=LP3 spiceprefix=X model=spiral_pa_f1_load_lp3 w=8u s=3u d=20.43u nr_r=1}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=P2}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VCC}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=GND}
C {spiral.sym} 1000 0 0 0 {name=LS spiceprefix=X model=spiral_pa_f1_load_ls w=12u s=3u d=24.46u nr_r=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=COL}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=S1}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CS model=cap_cmim spiceprefix=X w=9.56e-6 l=9.56e-6 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l20 lab=COL}
C {lab_pin.sym} 1200 30 0 0 {name=l21 lab=S1}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=COM model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l22 lab=S1}
C {lab_pin.sym} 1400 30 0 0 {name=l23 lab=RFOUT}
C {spiral.sym} 1600 0 0 0 {name=LO spiceprefix=X model=spiral_pa_f1_load_lo w=6u s=3u d=47.35u nr_r=2}
C {lab_pin.sym} 1600 -30 0 0 {name=l24 lab=RFOUT}
C {lab_pin.sym} 1600 30 0 0 {name=l25 lab=GND}
C {lab_pin.sym} 1620 0 0 0 {name=l26 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CDEC model=cap_cmim spiceprefix=X w=44.67e-6 l=44.67e-6 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l27 lab=VCC}
C {lab_pin.sym} 1800 30 0 0 {name=l28 lab=GND}
