v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 1300 150 0 0 {name=p4 lab=sin_iref}
C {devices/opin.sym} 1300 200 0 0 {name=p5 lab=cos_iref}
N -200 -200 1100 -200 {}
N -200 300 600 300 {}
N -200 180 60 180 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 1 {name=MN1 L=4 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 uA diode; at L 4 its copy at the reference leg's lower Vds gives 9.7 to 10.0 uA over the corners} -200 330 0 0 0.2 0.2 {}
N -20 180 -20 220 {}
N -20 280 -20 300 {}
N -20 250 -50 250 {}
C {devices/lab_pin.sym} -50 250 0 0 {name=l1 lab=vss}
N 20 250 60 250 {}
N 60 250 60 180 {}
N 60 180 460 180 {}
N 260 180 260 250 {}
N 260 250 280 250 {}
N 460 180 460 250 {}
N 460 250 480 250 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MN2 L=4 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1:1 into the pmos reference leg} 330 260 0 0 0.2 0.2 {}
N 320 280 320 300 {}
N 320 250 350 250 {}
C {devices/lab_pin.sym} 350 250 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MN3 L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5 uA for the cascode bias} 530 260 0 0 0.2 0.2 {}
N 520 280 520 300 {}
N 520 250 550 250 {}
C {devices/lab_pin.sym} 550 250 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -130 0 0 {name=MP1 L=10 W=160 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 16 in weak inversion: vdsat near 0.11 V at ss_cold} 120 -280 0 0 0.2 0.2 {}
T {1600 um2: 0.15 mV sigma, about 0.4 % between the two outputs} 120 -260 0 0 0.2 0.2 {}
N 320 -160 320 -200 {}
N 320 -130 350 -130 {}
C {devices/lab_pin.sym} 350 -130 0 1 {name=l4 lab=vdd}
N 320 -100 320 -60 {}
N 280 -130 240 -130 {}
N 240 -130 240 100 {}
N 240 100 320 100 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -30 0 0 {name=MP2 L=1 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wide cascode, about 80 mV vdsat} 130 -20 0 0 0.2 0.2 {}
N 320 -30 350 -30 {}
C {devices/lab_pin.sym} 350 -30 0 1 {name=l5 lab=vdd}
N 320 0 320 220 {}
N 280 -30 260 -30 {}
N 260 -30 260 40 {}
N 260 40 520 40 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -130 0 0 {name=MP7 L=8 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {vsg 1.41 V at ss_cold: 70 mV over the mirror's vdsat, 80 mV left for MN3} 540 -180 0 0 0.2 0.2 {}
N 520 -160 520 -200 {}
N 520 -130 550 -130 {}
C {devices/lab_pin.sym} 550 -130 0 1 {name=l6 lab=vdd}
N 520 -100 520 220 {}
N 480 -130 460 -130 {}
N 460 -130 460 -60 {}
N 460 -60 520 -60 {}
N 320 100 940 100 {}
N 740 100 740 -130 {}
N 740 -130 780 -130 {}
N 940 100 940 -130 {}
N 940 -130 980 -130 {}
N 520 40 960 40 {}
N 760 40 760 -30 {}
N 760 -30 780 -30 {}
N 960 40 960 -30 {}
N 960 -30 980 -30 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -130 0 0 {name=MP3 L=10 W=160 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as MP1} 840 -120 0 0 0.2 0.2 {}
N 820 -160 820 -200 {}
N 820 -130 850 -130 {}
C {devices/lab_pin.sym} 850 -130 0 1 {name=l7 lab=vdd}
N 820 -100 820 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -30 0 0 {name=MP4 L=1 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as MP2} 840 -20 0 0 0.2 0.2 {}
N 820 -30 850 -30 {}
C {devices/lab_pin.sym} 850 -30 0 1 {name=l8 lab=vdd}
N 820 0 820 150 {}
N 820 150 1300 150 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -130 0 0 {name=MP5 L=10 W=160 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as MP1} 1040 -120 0 0 0.2 0.2 {}
N 1020 -160 1020 -200 {}
N 1020 -130 1050 -130 {}
C {devices/lab_pin.sym} 1050 -130 0 1 {name=l9 lab=vdd}
N 1020 -100 1020 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -30 0 0 {name=MP6 L=1 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as MP2} 1040 -20 0 0 0.2 0.2 {}
N 1020 -30 1050 -30 {}
C {devices/lab_pin.sym} 1050 -30 0 1 {name=l10 lab=vdd}
N 1020 0 1020 200 {}
N 1020 200 1300 200 {}
