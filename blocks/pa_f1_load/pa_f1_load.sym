v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=COL dir=inout}
L 4 -40 -30 -30 -30 {}
T {COL} -27 -35 0 0 0.15 0.15 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=RFOUT dir=inout}
L 4 -40 -10 -30 -10 {}
T {RFOUT} -27 -15 0 0 0.15 0.15 {}
B 5 -42.5 7.5 -37.5 12.5 {name=VCC dir=inout}
L 4 -40 10 -30 10 {}
T {VCC} -27 5 0 0 0.15 0.15 {}
B 5 -42.5 27.5 -37.5 32.5 {name=GND dir=inout}
L 4 -40 30 -30 30 {}
T {GND} -27 25 0 0 0.15 0.15 {}
T {@symname} -30 -65 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
