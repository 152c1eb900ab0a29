v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=ip}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=lo}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=lob}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=sump}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=sumn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ip}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=lo}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=sump}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {long and narrow for Ron of 22k at tt} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M2 L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 210 0 1 {name=l5 lab=in}
C {devices/lab_pin.sym} -20 240 0 0 {name=l6 lab=lo}
C {devices/lab_pin.sym} 20 270 0 1 {name=l7 lab=sumn}
C {devices/lab_pin.sym} 20 240 0 1 {name=l8 lab=vss}
T {long and narrow for Ron of 22k at tt} 110 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3 L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=ip}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=lob}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=sumn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}
T {long and narrow for Ron of 22k at tt} 610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=M4 L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 210 0 1 {name=l13 lab=in}
C {devices/lab_pin.sym} 480 240 0 0 {name=l14 lab=lob}
C {devices/lab_pin.sym} 520 270 0 1 {name=l15 lab=sump}
C {devices/lab_pin.sym} 520 240 0 1 {name=l16 lab=vss}
T {long and narrow for Ron of 22k at tt} 610 230 0 0 0.2 0.2 {}
