v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=RFIN}
C {iopin.sym} -300 40 0 0 {name=p1 lab=RFOUT}
C {iopin.sym} -300 80 0 0 {name=p2 lab=VCC}
C {iopin.sym} -300 120 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -300 160 0 0 {name=p4 lab=GND}
C {pa_in/pa_in.sym} 0 0 0 0 {name=XIN}
C {lab_pin.sym} -40 -20 0 0 {name=l5 lab=RFIN}
C {lab_pin.sym} -40 0 0 0 {name=l6 lab=MIN}
C {lab_pin.sym} -40 20 0 0 {name=l7 lab=GND}
C {pa_bias/pa_bias.sym} 300 0 0 0 {name=XBIAS}
C {lab_pin.sym} 260 -30 0 0 {name=l8 lab=IBIAS}
C {lab_pin.sym} 260 -10 0 0 {name=l9 lab=MIN}
C {lab_pin.sym} 260 10 0 0 {name=l10 lab=BASE}
C {lab_pin.sym} 260 30 0 0 {name=l11 lab=GND}
C {pa_core/pa_core.sym} 600 0 0 0 {name=XCORE}
C {lab_pin.sym} 560 -20 0 0 {name=l12 lab=BASE}
C {lab_pin.sym} 560 0 0 0 {name=l13 lab=COL}
C {lab_pin.sym} 560 20 0 0 {name=l14 lab=GND}
C {pa_f1_load/pa_f1_load.sym} 900 0 0 0 {name=XLOAD}
C {lab_pin.sym} 860 -30 0 0 {name=l15 lab=COL}
C {lab_pin.sym} 860 -10 0 0 {name=l16 lab=RFOUT}
C {lab_pin.sym} 860 10 0 0 {name=l17 lab=VCC}
C {lab_pin.sym} 860 30 0 0 {name=l18 lab=GND}
