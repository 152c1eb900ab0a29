v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -100 6550 -100 {}
N -200 480 7120 480 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R1 W=0.35 L=29 model=res_high_po spiceprefix=X mult=1}
N -120 40 0 40 {}
N 0 40 0 70 {}
N 0 40 120 40 {}
N 120 40 120 260 {}
N 0 130 0 150 {}
N 0 150 0 170 {}
N 0 150 80 150 {}
N 80 150 80 410 {}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 lab=vss}
T {about 0.30 V: balances the unit drains hot against the cascodes cold} -15 120 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 200 0 1 {name=M1 L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 40 200 40 260 {}
N 40 260 120 260 {}
N 120 260 310 260 {}
N 310 260 660 260 {}
N 660 260 1010 260 {}
N 0 230 0 310 {}
N 0 200 -40 200 {}
C {devices/lab_pin.sym} -40 200 0 0 {name=l2 lab=vss}
T {wide: low vgs keeps the unit drains at 0.2 V} -10 232 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 340 0 1 {name=M[11:2] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 40 340 40 410 {}
N 40 410 80 410 {}
N 80 410 310 410 {}
N 310 410 660 410 {}
N 660 410 1010 410 {}
N 1010 410 1360 410 {}
N 1360 410 1710 410 {}
N 0 370 0 480 {}
N 0 340 -40 340 {}
C {devices/lab_pin.sym} -40 340 0 0 {name=l3 lab=vss}
T {10 units of 1 uA, W/L 1 for vdsat near 0.1 V} -10 372 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 200 0 0 {name=M12 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 310 200 310 260 {}
N 350 170 350 60 {}
N 350 230 350 310 {}
N 350 200 390 200 {}
C {devices/lab_pin.sym} 390 200 0 1 {name=l4 lab=vss}
T {same density as the input cascode} 360 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 340 0 0 {name=M[17:13] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 310 340 310 410 {}
N 350 370 350 480 {}
N 350 340 390 340 {}
C {devices/lab_pin.sym} 390 340 0 1 {name=l5 lab=vss}
T {5 units: 5 uA} 360 372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=M18 L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 200 660 260 {}
N 700 170 700 60 {}
N 700 230 700 310 {}
N 700 200 740 200 {}
C {devices/lab_pin.sym} 740 200 0 1 {name=l6 lab=vss}
T {same density as the input cascode} 710 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 340 0 0 {name=M[28:19] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 340 660 410 {}
N 700 370 700 480 {}
N 700 340 740 340 {}
C {devices/lab_pin.sym} 740 340 0 1 {name=l7 lab=vss}
T {10 units: 10 uA} 710 372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1030 200 0 0 {name=M29 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1010 200 1010 260 {}
N 1050 170 1050 60 {}
N 1050 230 1050 310 {}
N 1050 200 1090 200 {}
C {devices/lab_pin.sym} 1090 200 0 1 {name=l8 lab=vss}
T {same density as the input cascode} 1060 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1030 340 0 0 {name=M[31:30] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1010 340 1010 410 {}
N 1050 370 1050 480 {}
N 1050 340 1090 340 {}
C {devices/lab_pin.sym} 1090 340 0 1 {name=l9 lab=vss}
T {2 units: 2 uA} 1060 372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 340 0 0 {name=M[40:32] L=16 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1360 340 1360 410 {}
N 1400 310 1400 240 {}
N 1400 240 1400 190 {}
N 1400 240 1600 240 {}
N 1600 240 1600 190 {}
C {devices/lab_pin.sym} 1400 240 0 0 {name=l43 lab=sinka}
N 1400 370 1400 480 {}
N 1400 340 1440 340 {}
C {devices/lab_pin.sym} 1440 340 0 1 {name=l10 lab=vss}
T {9 units: Gm current plus Ix less the trim centre} 1410 372 0 0 0.2 0.2 {}
T {16/16 for low flicker, the ruling noise} 1410 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 160 0 0 {name=Mchop1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1340 160 1360 160 {}
N 1400 160 1440 160 {}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l45 lab=vss}
C {devices/ipin.sym} 1340 160 0 0 {name=p10 lab=chop}
T {about 0.6 kOhm on: 7 to 8 mV off the sinks at the corners, 12 mV hot at 1.62 V} 1410 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 160 0 0 {name=Mchop2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1540 160 1560 160 {}
N 1600 160 1640 160 {}
C {devices/lab_pin.sym} 1640 160 0 1 {name=l46 lab=vss}
C {devices/ipin.sym} 1540 160 0 0 {name=p11 lab=chopb}
T {same as Mchop1} 1610 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 160 0 0 {name=Mchop3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1740 160 1760 160 {}
N 1800 160 1840 160 {}
C {devices/lab_pin.sym} 1840 160 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1740 160 0 0 {name=l48 lab=chopb}
T {same as Mchop1} 1810 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 160 0 0 {name=Mchop4 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1940 160 1960 160 {}
N 2000 160 2040 160 {}
C {devices/lab_pin.sym} 2040 160 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1940 160 0 0 {name=l50 lab=chop}
T {same as Mchop1} 2010 192 0 0 0.2 0.2 {}
N 1400 130 1400 100 {}
N 1400 100 1400 60 {}
N 1400 100 1800 100 {}
N 1800 100 1800 130 {}
N 1600 130 1600 80 {}
N 1600 80 2000 80 {}
N 2000 80 2000 130 {}
N 2000 80 2000 60 {}
C {sky130_fd_pr/nfet_01v8.sym} 1730 340 0 0 {name=M[49:41] L=16 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1710 340 1710 410 {}
N 1750 310 1750 240 {}
N 1750 240 1800 240 {}
N 1800 240 1800 190 {}
N 1800 240 2000 240 {}
N 2000 240 2000 190 {}
C {devices/lab_pin.sym} 2000 240 0 1 {name=l44 lab=sinkb}
N 1750 370 1750 480 {}
N 1750 340 1790 340 {}
C {devices/lab_pin.sym} 1790 340 0 1 {name=l11 lab=vss}
T {9 units: Gm current plus Ix less the trim centre} 1760 372 0 0 0.2 0.2 {}
T {16/16 for low flicker, the ruling noise} 1760 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1070 0 0 1 {name=M50 L=4 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1050 -30 1050 -100 {}
N 1050 60 1050 30 {}
N 1090 0 1090 60 {}
N 1090 60 1050 60 {}
N 1050 0 1010 0 {}
C {devices/lab_pin.sym} 1010 0 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1090 0 0 1 {name=l13 lab=pbias}
T {W/L 8: low vsg leaves room for the cascoded leg} 1040 32 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2330 0 0 0 {name=M51 L=4 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2350 -30 2350 -100 {}
N 2350 30 2350 70 {}
N 2350 70 2350 90 {}
N 2350 70 2430 70 {}
N 2350 0 2390 0 {}
C {devices/lab_pin.sym} 2390 0 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 2310 0 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 2430 70 0 1 {name=l16 lab=trim_ref}
T {1:1 copy into the reference resistor} 2380 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2350 120 0 0 {name=R2 W=0.35 L=24.4 model=res_high_po spiceprefix=X mult=1}
N 2350 150 2350 190 {}
N 2350 190 2350 230 {}
N 2350 190 2150 190 {}
N 2350 190 3200 190 {}
C {devices/lab_pin.sym} 2330 120 0 0 {name=l17 lab=vss}
T {lifts the trim centre 50 mV above vref} 2465 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2350 260 0 0 {name=R3 W=0.35 L=150.9 model=res_high_po spiceprefix=X mult=1}
N 2350 290 2350 480 {}
C {devices/lab_pin.sym} 2330 260 0 0 {name=l18 lab=vss}
T {2 uA in 150 kOhm gives 0.30 V} 2465 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 260 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2150 190 2150 230 {}
N 2150 290 2150 480 {}
T {filters the reference} 2135 300 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4820 0 0 1 {name=M52 L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4800 -30 4800 -100 {}
N 4800 30 4800 80 {}
N 4800 0 4760 0 {}
C {devices/lab_pin.sym} 4760 0 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 4840 0 0 1 {name=l20 lab=pbias}
T {quarter of pbias: 0.5 uA split tail} 4770 32 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3380 0 0 0 {name=M53 L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3400 -30 3400 -100 {}
N 3400 30 3400 60 {}
N 3400 0 3440 0 {}
C {devices/lab_pin.sym} 3440 0 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 3360 0 0 0 {name=l22 lab=pbias}
T {quarter of pbias: 0.5 uA split tail} 3410 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4820 140 0 1 {name=M54 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4800 80 4800 110 {}
N 4800 140 4670 140 {}
N 4670 140 4670 80 {}
N 4800 170 4800 200 {}
N 4800 200 4800 230 {}
N 4800 230 4800 270 {}
T {wide, well at source: low vsg at ss_cold} 4770 172 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3380 140 0 0 {name=Mvref[1:0] L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3200 190 3200 140 {}
N 3200 140 3360 140 {}
N 3400 60 3400 110 {}
N 3400 60 3530 60 {}
N 3530 60 3900 60 {}
N 3400 140 3530 140 {}
N 3530 140 3530 60 {}
N 3400 170 3400 230 {}
N 3400 230 3400 270 {}
T {same as the sense devices} 3410 172 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5120 140 0 1 {name=M56 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 5100 80 5100 110 {}
N 5100 140 4970 140 {}
N 4970 140 4970 80 {}
N 5100 170 5100 200 {}
N 4800 200 5100 200 {}
T {wide, well at source: low vsg at ss_cold} 5070 172 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4100 140 0 0 {name=R4 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
N 4100 80 4100 110 {}
N 4100 80 4670 80 {}
N 4670 80 4800 80 {}
N 4800 80 4970 80 {}
N 4970 80 5100 80 {}
N 4100 170 4100 190 {}
N 4080 140 4080 220 {}
C {devices/lab_pin.sym} 4080 140 0 0 {name=l23 lab=vss}
T {0.86 MOhm in all: sets the servo gm} 4220 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4100 220 0 0 {name=R5 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
N 4100 250 4100 270 {}
N 4080 220 4080 300 {}
T {degeneration segment} 4220 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4100 300 0 0 {name=R6 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
N 4100 330 4100 350 {}
N 4080 300 4080 380 {}
T {degeneration segment} 4220 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4100 380 0 0 {name=R7 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
N 4100 410 4100 440 {}
N 4100 440 3900 440 {}
N 3900 440 3900 60 {}
T {degeneration segment} 4220 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 1 {name=M58 L=20 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2880 -30 2880 -100 {}
N 2920 0 2920 60 {}
N 2920 60 2880 60 {}
N 2880 30 2880 60 {}
N 2880 60 2880 270 {}
N 2880 0 2840 0 {}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l25 lab=return_gate}
T {long: offset of the servo} 2850 32 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5330 0 0 0 {name=M59 L=20 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 5350 -30 5350 -100 {}
N 5350 30 5350 140 {}
N 5350 140 5350 270 {}
N 5350 140 5550 140 {}
N 5350 0 5390 0 {}
C {devices/lab_pin.sym} 5390 0 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 5310 0 0 0 {name=l27 lab=return_gate}
T {long: offset of the servo} 5360 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 1 {name=M60 L=20 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2920 300 3300 300 {}
N 2880 330 2880 480 {}
N 2880 300 2840 300 {}
C {devices/lab_pin.sym} 2840 300 0 0 {name=l28 lab=vss}
T {unit of the 1:6 divider} 2850 332 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5330 300 0 0 {name=M61 L=20 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 5350 330 5350 480 {}
N 5350 300 5390 300 {}
C {devices/lab_pin.sym} 5390 300 0 1 {name=l29 lab=vss}
T {unit of the 1:6 divider} 5360 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3380 300 0 0 {name=Mref[5:0] L=20 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3400 230 3300 230 {}
N 3300 230 3300 300 {}
N 3300 300 3360 300 {}
N 3400 330 3400 480 {}
N 3400 300 3440 300 {}
C {devices/lab_pin.sym} 3440 300 0 1 {name=l30 lab=vss}
T {6 units: divides the servo gm by 6} 3350 315 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4820 300 0 1 {name=Msense[5:0] L=20 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4800 230 4900 230 {}
N 4900 230 4900 300 {}
N 4840 300 4900 300 {}
N 4900 300 5310 300 {}
N 4800 330 4800 480 {}
N 4800 300 4760 300 {}
C {devices/lab_pin.sym} 4760 300 0 0 {name=l31 lab=vss}
T {6 units: divides the servo gm by 6} 4850 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5550 260 0 0 {name=C2[10:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 5550 140 5550 230 {}
N 5550 140 6010 140 {}
N 5550 290 5550 480 {}
T {11 units of the largest MIM, 20 pF: crossover near 3 kHz} 5565 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6030 0 0 0 {name=M74 L=4 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 6050 -30 6050 -100 {}
N 6050 30 6050 80 {}
N 6050 0 6090 0 {}
C {devices/lab_pin.sym} 6090 0 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 6010 0 0 0 {name=l33 lab=pbias}
T {pbias copy, 2 uA: half the trim range} 6060 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6570 0 0 1 {name=M75 L=4 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 6550 -30 6550 -100 {}
N 6550 30 6550 80 {}
N 6550 0 6510 0 {}
C {devices/lab_pin.sym} 6510 0 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 6590 0 0 1 {name=l35 lab=pbias}
T {pbias copy, 2 uA: half the trim range} 6540 32 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6030 140 0 0 {name=M76 L=0.5 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 6050 80 6050 110 {}
N 6050 80 6170 80 {}
N 6170 80 6300 80 {}
N 6050 140 6170 140 {}
N 6170 140 6170 80 {}
N 6050 170 6050 480 {}
T {short, well at source: low vsg at ss_cold} 6000 160 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6570 140 0 1 {name=M77 L=0.5 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 6550 80 6550 110 {}
N 6430 80 6550 80 {}
N 6550 140 6430 140 {}
N 6430 140 6430 80 {}
N 6550 170 6550 220 {}
N 6550 220 6550 270 {}
N 6550 220 6650 220 {}
N 6650 220 6650 410 {}
C {devices/lab_pin.sym} 6590 140 0 1 {name=l36 lab=trim_ref}
T {short, well at source: low vsg at ss_cold} 6600 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6300 140 0 0 {name=R8 W=0.35 L=97.8 model=res_high_po spiceprefix=X mult=1}
N 6300 80 6300 110 {}
N 6300 170 6300 200 {}
N 6300 200 6430 200 {}
N 6430 200 6430 140 {}
C {devices/lab_pin.sym} 6280 140 0 0 {name=l37 lab=vss}
T {100 kOhm: gm_trim rf about 2} 6315 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6570 300 0 1 {name=M[79:78] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 6590 300 6590 410 {}
N 6590 410 6650 410 {}
N 6650 410 6780 410 {}
N 6780 410 7080 410 {}
N 6550 330 6550 480 {}
N 6550 300 6510 300 {}
C {devices/lab_pin.sym} 6510 300 0 0 {name=l38 lab=vss}
T {2 sink units, trim diode} 6520 332 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 300 0 0 {name=M[81:80] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 6780 300 6780 410 {}
N 6820 270 6820 200 {}
N 6820 330 6820 480 {}
N 6820 300 6860 300 {}
C {devices/lab_pin.sym} 6860 300 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 6820 200 0 1 {name=l40 lab=sinka}
T {2 sink units per node} 6830 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7100 300 0 0 {name=M[83:82] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 7080 300 7080 410 {}
N 7120 270 7120 200 {}
N 7120 330 7120 480 {}
N 7120 300 7160 300 {}
C {devices/lab_pin.sym} 7160 300 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 7120 200 0 1 {name=l42 lab=sinkb}
T {2 sink units per node} 7130 332 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 480 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -120 40 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} 350 60 0 0 {name=p4 lab=ibgm}
C {devices/iopin.sym} 700 60 0 0 {name=p5 lab=ibtia}
C {devices/iopin.sym} 1400 60 0 0 {name=p6 lab=sump}
C {devices/iopin.sym} 2000 60 0 0 {name=p7 lab=sumn}
C {devices/ipin.sym} 4840 140 0 1 {name=p8 lab=sensep}
C {devices/ipin.sym} 5140 140 0 1 {name=p9 lab=sensen}
