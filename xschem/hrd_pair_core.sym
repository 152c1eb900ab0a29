v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -20 70 -20 {}
L 4 -70 440 70 440 {}
L 4 -70 -20 -70 440 {}
L 4 70 -20 70 440 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=vdd dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=vss dir=inout}
B 5 -92.5 57.5 -87.5 62.5 {name=sin_inp dir=in}
B 5 -92.5 77.5 -87.5 82.5 {name=sin_inn dir=in}
B 5 -92.5 97.5 -87.5 102.5 {name=sin_ibgm dir=inout}
B 5 -92.5 117.5 -87.5 122.5 {name=sin_lo0 dir=in}
B 5 -92.5 137.5 -87.5 142.5 {name=sin_lo1 dir=in}
B 5 -92.5 157.5 -87.5 162.5 {name=sin_lo2 dir=in}
B 5 -92.5 177.5 -87.5 182.5 {name=sin_lob0 dir=in}
B 5 -92.5 197.5 -87.5 202.5 {name=sin_lob1 dir=in}
B 5 -92.5 217.5 -87.5 222.5 {name=sin_lob2 dir=in}
B 5 87.5 57.5 92.5 62.5 {name=sin_sump dir=out}
B 5 87.5 77.5 92.5 82.5 {name=sin_sumn dir=out}
B 5 -92.5 257.5 -87.5 262.5 {name=cos_inp dir=in}
B 5 -92.5 277.5 -87.5 282.5 {name=cos_inn dir=in}
B 5 -92.5 297.5 -87.5 302.5 {name=cos_ibgm dir=inout}
B 5 -92.5 317.5 -87.5 322.5 {name=cos_lo0 dir=in}
B 5 -92.5 337.5 -87.5 342.5 {name=cos_lo1 dir=in}
B 5 -92.5 357.5 -87.5 362.5 {name=cos_lo2 dir=in}
B 5 -92.5 377.5 -87.5 382.5 {name=cos_lob0 dir=in}
B 5 -92.5 397.5 -87.5 402.5 {name=cos_lob1 dir=in}
B 5 -92.5 417.5 -87.5 422.5 {name=cos_lob2 dir=in}
B 5 87.5 257.5 92.5 262.5 {name=cos_sump dir=out}
B 5 87.5 277.5 92.5 282.5 {name=cos_sumn dir=out}
L 4 -90 0 -70 0 {}
T {vdd} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
T {vss} -65 14 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
T {sin_inp} -65 54 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
T {sin_inn} -65 74 0 0 0.2 0.2 {}
L 4 -90 100 -70 100 {}
T {sin_ibgm} -65 94 0 0 0.2 0.2 {}
L 4 -90 120 -70 120 {}
T {sin_lo0} -65 114 0 0 0.2 0.2 {}
L 4 -90 140 -70 140 {}
T {sin_lo1} -65 134 0 0 0.2 0.2 {}
L 4 -90 160 -70 160 {}
T {sin_lo2} -65 154 0 0 0.2 0.2 {}
L 4 -90 180 -70 180 {}
T {sin_lob0} -65 174 0 0 0.2 0.2 {}
L 4 -90 200 -70 200 {}
T {sin_lob1} -65 194 0 0 0.2 0.2 {}
L 4 -90 220 -70 220 {}
T {sin_lob2} -65 214 0 0 0.2 0.2 {}
L 4 90 60 70 60 {}
T {sin_sump} 65 54 0 1 0.2 0.2 {}
L 4 90 80 70 80 {}
T {sin_sumn} 65 74 0 1 0.2 0.2 {}
L 4 -90 260 -70 260 {}
T {cos_inp} -65 254 0 0 0.2 0.2 {}
L 4 -90 280 -70 280 {}
T {cos_inn} -65 274 0 0 0.2 0.2 {}
L 4 -90 300 -70 300 {}
T {cos_ibgm} -65 294 0 0 0.2 0.2 {}
L 4 -90 320 -70 320 {}
T {cos_lo0} -65 314 0 0 0.2 0.2 {}
L 4 -90 340 -70 340 {}
T {cos_lo1} -65 334 0 0 0.2 0.2 {}
L 4 -90 360 -70 360 {}
T {cos_lo2} -65 354 0 0 0.2 0.2 {}
L 4 -90 380 -70 380 {}
T {cos_lob0} -65 374 0 0 0.2 0.2 {}
L 4 -90 400 -70 400 {}
T {cos_lob1} -65 394 0 0 0.2 0.2 {}
L 4 -90 420 -70 420 {}
T {cos_lob2} -65 414 0 0 0.2 0.2 {}
L 4 90 260 70 260 {}
T {cos_sump} 65 254 0 1 0.2 0.2 {}
L 4 90 280 70 280 {}
T {cos_sumn} 65 274 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
