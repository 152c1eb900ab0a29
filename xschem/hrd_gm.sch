v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -400 0 1 {name=p1 lab=vdd}
C {devices/ipin.sym} -460 80 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -460 120 0 0 {name=p3 lab=inn}
C {devices/iopin.sym} -460 -220 0 1 {name=p4 lab=ibgm}
C {devices/opin.sym} 680 200 0 0 {name=p5 lab=ia_p}
C {devices/opin.sym} 20 200 0 1 {name=p6 lab=ia_n}
C {devices/opin.sym} 1640 200 0 0 {name=p7 lab=ib_p}
C {devices/opin.sym} 980 200 0 1 {name=p8 lab=ib_n}
C {devices/opin.sym} 2600 200 0 0 {name=p9 lab=ic_p}
C {devices/opin.sym} 1940 200 0 1 {name=p10 lab=ic_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=Ma[5:1] L=0.25 W=80 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {outer weight unit, wide and short for low Vsg} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mta[5:1] L=8 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5 uA unit tail, five times the area of W 4 L 4 for half the current spread, W/L of 1.25 to keep the old Vsg in the L 8 model bin} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 80 0 1 {name=Ma[10:6] L=0.25 W=80 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {outer weight unit, wide and short for low Vsg} 660 140 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 1 {name=Mta[10:6] L=8 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5 uA unit tail, five times the area of W 4 L 4 for half the current spread, W/L of 1.25 to keep the old Vsg in the L 8 model bin} 660 -250 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 110 -100 3 0 {name=Ra1 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 190 -100 3 0 {name=Ra2 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 270 -100 3 0 {name=Ra3 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 350 -100 3 0 {name=Ra4 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 430 -100 3 0 {name=Ra5 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 510 -100 3 0 {name=Ra6 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 590 -100 3 0 {name=Ra7 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
T {Ru of 52.2k, 7 in series across the outer pair, 1.41 um wide, four times the area of a 0.69 unit for half its mismatch} 260 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 80 0 0 {name=Mb[7:1] L=0.25 W=80 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {middle weight unit, wide and short for low Vsg} 1000 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -300 0 0 {name=Mtb[7:1] L=8 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5 uA unit tail, five times the area of W 4 L 4 for half the current spread, W/L of 1.25 to keep the old Vsg in the L 8 model bin} 1000 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 80 0 1 {name=Mb[14:8] L=0.25 W=80 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {middle weight unit, wide and short for low Vsg} 1620 140 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -300 0 1 {name=Mtb[14:8] L=8 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5 uA unit tail, five times the area of W 4 L 4 for half the current spread, W/L of 1.25 to keep the old Vsg in the L 8 model bin} 1620 -250 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1150 -100 3 0 {name=Rb1 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1230 -100 3 0 {name=Rb2 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1310 -100 3 0 {name=Rb3 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1390 -100 3 0 {name=Rb4 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1470 -100 3 0 {name=Rb5 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
T {Ru of 52.2k, 5 in series across the middle pair, 1.41 um wide, four times the area of a 0.69 unit for half its mismatch} 1215 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 80 0 0 {name=Mc[5:1] L=0.25 W=80 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {outer weight unit, wide and short for low Vsg} 1960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -300 0 0 {name=Mtc[5:1] L=8 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5 uA unit tail, five times the area of W 4 L 4 for half the current spread, W/L of 1.25 to keep the old Vsg in the L 8 model bin} 1960 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 80 0 1 {name=Mc[10:6] L=0.25 W=80 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {outer weight unit, wide and short for low Vsg} 2580 140 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -300 0 1 {name=Mtc[10:6] L=8 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5 uA unit tail, five times the area of W 4 L 4 for half the current spread, W/L of 1.25 to keep the old Vsg in the L 8 model bin} 2580 -250 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2030 -100 3 0 {name=Rc1 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2110 -100 3 0 {name=Rc2 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2190 -100 3 0 {name=Rc3 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2270 -100 3 0 {name=Rc4 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2350 -100 3 0 {name=Rc5 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2430 -100 3 0 {name=Rc6 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2510 -100 3 0 {name=Rc7 W=1.41 L=225.45 model=res_high_po spiceprefix=X mult=1}
T {Ru of 52.2k, 7 in series across the outer pair, 1.41 um wide, four times the area of a 0.69 unit for half its mismatch} 2180 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 1 {name=Md[10:1] L=8 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail unit as diode, 10 of them take 5 uA} -460 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 80 0 1 {name=l1 lab=inn}
C {devices/lab_pin.sym} 900 80 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l3 lab=inn}
C {devices/lab_pin.sym} 1860 80 0 0 {name=l4 lab=inp}
C {devices/lab_pin.sym} 2680 80 0 1 {name=l5 lab=inn}
C {devices/lab_wire.sym} 830 -300 0 0 {name=l6 lab=ibgm}
C {devices/lab_wire.sym} 1790 -300 0 0 {name=l7 lab=ibgm}
C {devices/lab_pin.sym} 2680 -300 0 1 {name=l8 lab=ibgm}
C {devices/lab_pin.sym} 350 -50 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1310 -50 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 2270 -50 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 350 120 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1310 120 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 2270 120 0 0 {name=l14 lab=vdd}
N -500 -400 -430 -400 {}
N -430 -400 -320 -400 {}
N -320 -400 20 -400 {}
N 20 -400 350 -400 {}
N 350 -400 680 -400 {}
N 680 -400 980 -400 {}
N 980 -400 1310 -400 {}
N 1310 -400 1640 -400 {}
N 1640 -400 1940 -400 {}
N 1940 -400 2270 -400 {}
N 2270 -400 2600 -400 {}
N -320 -330 -320 -400 {}
N -320 -300 -430 -300 {}
N -430 -300 -430 -400 {}
N -280 -300 -240 -300 {}
N -240 -300 -20 -300 {}
N -320 -270 -320 -220 {}
N -320 -220 -240 -220 {}
N -240 -220 -240 -300 {}
N -460 -220 -320 -220 {}
N 20 -330 20 -400 {}
N 680 -330 680 -400 {}
N 20 -300 350 -300 {}
N 350 -300 680 -300 {}
N 350 -300 350 -400 {}
N 20 -270 20 -100 {}
N 20 -100 20 50 {}
N 680 -270 680 -100 {}
N 680 -100 680 50 {}
N 20 -100 80 -100 {}
N 140 -100 160 -100 {}
N 220 -100 240 -100 {}
N 300 -100 320 -100 {}
N 380 -100 400 -100 {}
N 460 -100 480 -100 {}
N 540 -100 560 -100 {}
N 620 -100 680 -100 {}
N 110 -80 190 -80 {}
N 190 -80 270 -80 {}
N 270 -80 350 -80 {}
N 350 -80 430 -80 {}
N 430 -80 510 -80 {}
N 510 -80 590 -80 {}
N 350 -80 350 -50 {}
N 20 80 350 80 {}
N 350 80 680 80 {}
N 350 80 350 120 {}
N -460 80 -20 80 {}
N 720 80 760 80 {}
N 20 110 20 200 {}
N 680 110 680 200 {}
N 720 -300 830 -300 {}
N 830 -300 940 -300 {}
N 980 -330 980 -400 {}
N 1640 -330 1640 -400 {}
N 980 -300 1310 -300 {}
N 1310 -300 1640 -300 {}
N 1310 -300 1310 -400 {}
N 980 -270 980 -100 {}
N 980 -100 980 50 {}
N 1640 -270 1640 -100 {}
N 1640 -100 1640 50 {}
N 980 -100 1120 -100 {}
N 1180 -100 1200 -100 {}
N 1260 -100 1280 -100 {}
N 1340 -100 1360 -100 {}
N 1420 -100 1440 -100 {}
N 1500 -100 1640 -100 {}
N 1150 -80 1230 -80 {}
N 1230 -80 1310 -80 {}
N 1310 -80 1390 -80 {}
N 1390 -80 1470 -80 {}
N 1310 -80 1310 -50 {}
N 980 80 1310 80 {}
N 1310 80 1640 80 {}
N 1310 80 1310 120 {}
N 940 80 900 80 {}
N 1680 80 1720 80 {}
N 980 110 980 200 {}
N 1640 110 1640 200 {}
N 1680 -300 1790 -300 {}
N 1790 -300 1900 -300 {}
N 1940 -330 1940 -400 {}
N 2600 -330 2600 -400 {}
N 1940 -300 2270 -300 {}
N 2270 -300 2600 -300 {}
N 2270 -300 2270 -400 {}
N 1940 -270 1940 -100 {}
N 1940 -100 1940 50 {}
N 2600 -270 2600 -100 {}
N 2600 -100 2600 50 {}
N 1940 -100 2000 -100 {}
N 2060 -100 2080 -100 {}
N 2140 -100 2160 -100 {}
N 2220 -100 2240 -100 {}
N 2300 -100 2320 -100 {}
N 2380 -100 2400 -100 {}
N 2460 -100 2480 -100 {}
N 2540 -100 2600 -100 {}
N 2030 -80 2110 -80 {}
N 2110 -80 2190 -80 {}
N 2190 -80 2270 -80 {}
N 2270 -80 2350 -80 {}
N 2350 -80 2430 -80 {}
N 2430 -80 2510 -80 {}
N 2270 -80 2270 -50 {}
N 1940 80 2270 80 {}
N 2270 80 2600 80 {}
N 2270 80 2270 120 {}
N 1900 80 1860 80 {}
N 2640 80 2680 80 {}
N 1940 110 1940 200 {}
N 2600 110 2600 200 {}
N 2640 -300 2680 -300 {}
