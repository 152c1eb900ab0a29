v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vdd dir=inout}
T {vdd} -55 -66 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vss dir=inout}
T {vss} -55 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=sump dir=in}
T {sump} -55 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=sumn dir=in}
T {sumn} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=fbp dir=inout}
T {fbp} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=fbn dir=inout}
T {fbn} -55 34 0 0 0.15 0.15 {}
B 5 57.5 -62.5 62.5 -57.5 {name=outp dir=out}
T {outp} 55 -66 0 1 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=outn dir=out}
T {outn} 55 -46 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=vcm dir=in}
T {vcm} 55 -26 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=ibtia dir=inout}
T {ibtia} 55 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=cmo dir=out}
T {cmo} 55 14 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=cmi dir=in}
T {cmi} 55 34 0 1 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
