v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=inp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=ibgm dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=ia_p dir=out}
B 5 77.5 17.5 82.5 22.5 {name=ia_n dir=out}
B 5 77.5 37.5 82.5 42.5 {name=ib_p dir=out}
B 5 77.5 57.5 82.5 62.5 {name=ib_n dir=out}
B 5 77.5 77.5 82.5 82.5 {name=ic_p dir=out}
B 5 77.5 97.5 82.5 102.5 {name=ic_n dir=out}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {inp} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {inn} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {ibgm} -55 54 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
T {ia_p} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
T {ia_n} 55 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
T {ib_p} 55 34 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
T {ib_n} 55 54 0 1 0.2 0.2 {}
L 4 80 80 60 80 {}
T {ic_p} 55 74 0 1 0.2 0.2 {}
L 4 80 100 60 100 {}
T {ic_n} 55 94 0 1 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
