v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=vdd dir=inout}
B 5 -42.5 7.5 -37.5 12.5 {name=vss dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
