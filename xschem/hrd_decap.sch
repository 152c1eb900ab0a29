v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {200 pF at 8.4 fF/um2 needs 24000 um2 of gate, so 15 x 200 x 8 um} 60 -60 0 0 0.2 0.2 {}
T {5 um fingers keep the channel's series resistance near 1 ohm, so the 1 nH bond ring has a Q near 2} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=8 W=200 nf=40 mult=15 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
