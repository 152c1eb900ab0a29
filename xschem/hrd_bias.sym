v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=iref dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=ibgm dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=ibtia dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=sump dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=sumn dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=sensep dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=sensen dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=chop dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=chopb dir=in}
T {vdd} -72 -86 0 0 0.2 0.2 {}
T {vss} -72 74 0 0 0.2 0.2 {}
T {iref} -72 -46 0 0 0.2 0.2 {}
T {sensep} -72 -6 0 0 0.2 0.2 {}
T {sensen} -72 14 0 0 0.2 0.2 {}
T {chop} -72 34 0 0 0.2 0.2 {}
T {chopb} -72 54 0 0 0.2 0.2 {}
T {ibgm} 72 -86 0 1 0.2 0.2 {}
T {ibtia} 72 -66 0 1 0.2 0.2 {}
T {sump} 72 -6 0 1 0.2 0.2 {}
T {sumn} 72 14 0 1 0.2 0.2 {}
T {@symname} -30 40 0 0 0.2 0.2 {}
T {@name} -30 -120 0 0 0.2 0.2 {}
