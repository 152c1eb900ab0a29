v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -120 200 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -120 -80 0 0 {name=p2 lab=ip}
C {devices/ipin.sym} -120 -160 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -120 0 0 0 {name=p4 lab=lo}
C {devices/ipin.sym} -120 -120 0 0 {name=p5 lab=lob}
C {devices/opin.sym} 1320 140 0 0 {name=p6 lab=sump}
C {devices/opin.sym} 1320 100 0 0 {name=p7 lab=sumn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=7 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 4x the old 0.42 and L 7: about 0.1 % match at Ron 21k as before} 30 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 1 {name=M2 L=7 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 4x the old 0.42 and L 7: about 0.1 % match at Ron 21k as before} 1170 -60 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 1 {name=M3 L=7 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 4x the old 0.42 and L 7: about 0.1 % match at Ron 21k as before} 490 -60 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M4 L=7 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 4x the old 0.42 and L 7: about 0.1 % match at Ron 21k as before} 710 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l1 lab=lo}
C {devices/lab_pin.sym} 260 60 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 940 60 0 0 {name=l3 lab=vss}
N -120 -80 20 -80 {}
N 20 -80 500 -80 {}
N 20 -80 20 -30 {}
N 500 -80 500 -30 {}
N -120 -160 940 -160 {}
N 940 -160 940 -80 {}
N 700 -80 940 -80 {}
N 940 -80 1180 -80 {}
N 700 -80 700 -30 {}
N 1180 -80 1180 -30 {}
N -120 -120 600 -120 {}
N 600 -120 600 0 {}
N 540 0 600 0 {}
N 600 0 660 0 {}
N -120 0 -20 0 {}
N 1220 0 1260 0 {}
N 20 0 260 0 {}
N 260 0 500 0 {}
N 260 0 260 60 {}
N 700 0 940 0 {}
N 940 0 1180 0 {}
N 940 0 940 60 {}
N 20 30 20 140 {}
N 700 30 700 140 {}
N 20 140 700 140 {}
N 700 140 1320 140 {}
N 500 30 500 100 {}
N 1180 30 1180 100 {}
N 500 100 1180 100 {}
N 1180 100 1320 100 {}
