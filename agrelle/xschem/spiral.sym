v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @model"
lvs_format="L@name @pinlist inductor w=@w s=@s d=@d nr_r=@nr_r"
template="name=L1
spiceprefix=X
model=spiral_x
w=6e-6
s=3e-6
d=50e-6
nr_r=2
"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
L 4 10 0 20 0 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=A dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=B dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=SUB dir=inout}
T {@name} 8 -30 0 0 0.2 0.2 {}
T {@model} 8 -20 0 0 0.15 0.15 {}
