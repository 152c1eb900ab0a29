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
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=inp dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=inn dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=ibgm dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=lo0 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=lo1 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=lo2 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=lob0 dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=lob1 dir=in}
B 5 -82.5 197.5 -77.5 202.5 {name=lob2 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=sump dir=out}
B 5 77.5 17.5 82.5 22.5 {name=sumn dir=out}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {inp} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {inn} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {ibgm} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
T {lo0} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
T {lo1} -55 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
T {lo2} -55 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
T {lob0} -55 154 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
T {lob1} -55 174 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
T {lob2} -55 194 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
T {sump} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
T {sumn} 55 14 0 1 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
