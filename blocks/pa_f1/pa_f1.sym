v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=RFIN dir=inout}
L 4 -40 -40 -30 -40 {}
T {RFIN} -27 -45 0 0 0.15 0.15 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=RFOUT dir=inout}
L 4 -40 -20 -30 -20 {}
T {RFOUT} -27 -25 0 0 0.15 0.15 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=VCC dir=inout}
L 4 -40 0 -30 0 {}
T {VCC} -27 -5 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=IBIAS dir=inout}
L 4 -40 20 -30 20 {}
T {IBIAS} -27 15 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=GND dir=inout}
L 4 -40 40 -30 40 {}
T {GND} -27 35 0 0 0.15 0.15 {}
T {@symname} -30 -75 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
