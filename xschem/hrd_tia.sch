v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1900 -100 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1900 520 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 500 140 0 0 {name=p3 lab=sump}
C {devices/ipin.sym} 900 140 0 1 {name=p4 lab=sumn}
C {devices/iopin.sym} 50 1260 0 1 {name=p5 lab=fbp}
C {devices/iopin.sym} 1350 1260 0 0 {name=p6 lab=fbn}
C {devices/opin.sym} 1930 210 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -530 210 0 1 {name=p8 lab=outn}
C {devices/ipin.sym} 3630 830 0 1 {name=p9 lab=vcm}
C {devices/iopin.sym} -1900 60 0 1 {name=p10 lab=ibtia}
C {devices/opin.sym} 3960 790 0 0 {name=p11 lab=cmo}
C {devices/ipin.sym} -340 420 0 0 {name=p12 lab=cmi}
N -1900 -100 1420 -100 {}
N -1900 520 1850 520 {}
N -1780 -60 -1480 -60 {}
N -1480 -60 -820 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} -1800 0 0 1 {name=MP1 L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1820 -30 -1820 -100 {}
N -1780 0 -1780 -60 {}
N -1780 0 -1780 60 {}
N -1780 60 -1820 60 {}
N -1820 30 -1820 60 {}
N -1820 60 -1900 60 {}
N -1820 0 -1860 0 {}
C {devices/lab_pin.sym} -1860 0 0 0 {name=l1 lab=vdd}
T {4 units: ibtia diode, 10 uA} -1830 35 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MP2 L=1 W=480 nf=48 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 700 -30 700 -100 {}
N 700 30 700 80 {}
N 590 80 700 80 {}
N 700 80 810 80 {}
N 590 80 590 110 {}
N 810 80 810 110 {}
N 700 0 740 0 {}
C {devices/lab_pin.sym} 740 0 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l3 lab=ibtia}
T {48 units: 120 uA tail for 1 mS per side} 800 -5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 0 0 1 {name=MP3 L=1 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1520 -30 -1520 -100 {}
N -1480 0 -1480 -60 {}
N -1520 30 -1520 340 {}
N -1520 0 -1560 0 {}
C {devices/lab_pin.sym} -1560 0 0 0 {name=l4 lab=vdd}
T {2 units: 5 uA into nbias} -1530 40 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 0 0 0 {name=MP4 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -780 -30 -780 -100 {}
N -820 0 -820 -60 {}
N -780 30 -780 150 {}
N -780 150 -780 180 {}
N -780 180 -780 210 {}
N -780 0 -740 0 {}
C {devices/lab_pin.sym} -740 0 0 1 {name=l5 lab=vdd}
T {1 unit: 2.5 uA into ncas} -770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 400 0 1 {name=MN1 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1520 340 -1520 370 {}
N -1480 400 -1480 340 {}
N -1480 340 -1520 340 {}
N -1480 340 -1400 340 {}
N -1480 400 -1320 400 {}
N -1520 430 -1520 520 {}
N -1520 400 -1560 400 {}
C {devices/lab_pin.sym} -1560 400 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -1400 340 0 1 {name=l7 lab=nbias}
T {2 units: nbias diode} -1530 440 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1050 0 0 0 {name=MP15 L=1 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1030 -30 -1030 -100 {}
N -1070 0 -1070 -60 {}
N -1030 30 -1030 340 {}
N -1030 0 -990 0 {}
C {devices/lab_pin.sym} -990 0 0 1 {name=l51 lab=vdd}
T {2 units: 5 uA into nsink} -1020 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1050 400 0 0 {name=MN14 L=6 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1030 340 -1030 370 {}
N -1070 400 -1070 340 {}
N -1070 340 -1030 340 {}
N -1030 340 -950 340 {}
N -1030 430 -1030 520 {}
N -1030 400 -990 400 {}
C {devices/lab_pin.sym} -990 400 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} -950 340 0 1 {name=l53 lab=nsink}
T {2 units of MN6: nsink diode} -1020 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 240 0 0 {name=MN2 L=7 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -820 240 -820 180 {}
N -820 180 -780 180 {}
N -780 150 -700 150 {}
N -780 270 -780 520 {}
N -780 240 -740 240 {}
C {devices/lab_pin.sym} -740 240 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} -700 150 0 1 {name=l9 lab=ncas}
T {W/L 1/7: Vgs above MN4's by MN6's vdsat and margin, rising with it when hot} -770 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 400 0 0 {name=MN3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1280 430 -1280 520 {}
N -1280 400 -1240 400 {}
C {devices/lab_pin.sym} -1240 400 0 1 {name=l10 lab=vss}
T {1 unit: 2.5 uA through MP5} -1270 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 240 0 0 {name=MP5 L=2 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1320 240 -1320 300 {}
N -1320 300 -1280 300 {}
N -1280 270 -1280 300 {}
N -1280 300 -1280 320 {}
N -1280 320 -1280 370 {}
N -1280 320 -1200 320 {}
N -1280 240 -1240 240 {}
N -1280 -100 -1280 210 {}
C {devices/lab_pin.sym} -1240 240 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -1200 320 0 1 {name=l12 lab=pcas}
T {W/L 3.75: 0.14 V cold to 0.22 V hot across MP8, MP9, with no resistor corner} -1270 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 570 140 0 0 {name=MP6 L=0.7 W=1000 nf=100 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 500 140 550 140 {}
N 590 140 700 140 {}
N 700 140 700 80 {}
N 590 170 590 350 {}
T {gm 1 mS at 60 uA, 700 um2 for 0.3 mV of offset, L 0.7 leaves the tail saturated at ss_cold} 540 165 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 830 140 0 1 {name=MP7 L=0.7 W=1000 nf=100 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 850 140 900 140 {}
N 810 140 700 140 {}
N 810 170 810 350 {}
T {gm 1 mS at 60 uA, 700 um2 for 0.3 mV of offset, L 0.7 leaves the tail saturated at ss_cold} 860 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP8 L=2 W=100 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1420 -30 1420 -100 {}
N 1420 30 1420 110 {}
N 1420 0 1460 0 {}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l15 lab=ibtia}
T {L 2, W/L 50: 9 uA branch with 5 times the area of 4 units, for offset} 1300 5 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 1 {name=MP9 L=2 W=100 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -20 -30 -20 -100 {}
N -20 30 -20 110 {}
N -20 0 -60 0 {}
C {devices/lab_pin.sym} -60 0 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l17 lab=ibtia}
T {L 2, W/L 50: 9 uA branch with 5 times the area of 4 units, for offset} 100 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 140 0 0 {name=MP10 L=0.5 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1420 170 1420 210 {}
N 1420 210 1420 250 {}
N 1420 210 1850 210 {}
N 1850 210 1930 210 {}
N 1850 210 1850 240 {}
N 1420 140 1460 140 {}
C {devices/lab_pin.sym} 1460 140 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l19 lab=pcas}
T {W/L 160: low vdsat for the top of the swing at 1.62 V and 125 C} 1300 145 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 1 {name=MP11 L=0.5 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -20 170 -20 210 {}
N -20 210 -20 250 {}
N -20 210 -450 210 {}
N -450 210 -530 210 {}
N -450 210 -450 240 {}
N -20 140 -60 140 {}
C {devices/lab_pin.sym} -60 140 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 20 140 0 1 {name=l21 lab=pcas}
T {W/L 160: low vdsat for the top of the swing at 1.62 V and 125 C} 100 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 280 0 0 {name=MN4 L=1 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1420 310 1420 350 {}
N 1420 350 1420 390 {}
N 810 350 1420 350 {}
N 1420 350 1650 350 {}
N 1650 350 1650 390 {}
N 1420 280 1460 280 {}
C {devices/lab_pin.sym} 1460 280 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1380 280 0 0 {name=l23 lab=ncas}
T {L=1 for output resistance} 1300 285 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 1 {name=MN5 L=1 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -20 310 -20 350 {}
N -20 350 -20 390 {}
N -20 350 590 350 {}
N -250 350 -20 350 {}
N -250 350 -250 390 {}
N -20 280 -60 280 {}
C {devices/lab_pin.sym} -60 280 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 20 280 0 1 {name=l25 lab=ncas}
T {L=1 for output resistance} 100 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 420 0 0 {name=MN6 L=6 W=60 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1420 450 1420 520 {}
N 1420 420 1460 420 {}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l27 lab=nsink}
T {20 units of 3/6: fixed three quarters of the sink, low gm and large area for offset} 1300 425 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 1 {name=MN7 L=6 W=60 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -20 450 -20 520 {}
N -20 420 -60 420 {}
C {devices/lab_pin.sym} -60 420 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {name=l29 lab=nsink}
T {20 units of 3/6: fixed three quarters of the sink, low gm and large area for offset} 100 425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 420 0 1 {name=MN8 L=4 W=14 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1650 450 1650 520 {}
N 1650 420 1610 420 {}
C {devices/lab_pin.sym} 1610 420 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1690 420 0 1 {name=l31 lab=cmi}
T {7 units of 2/4: cmfb quarter of the sink, low gm for offset, small gate on cmo} 1640 460 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -270 420 0 0 {name=MN9 L=4 W=14 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -340 420 -290 420 {}
N -250 450 -250 520 {}
N -250 420 -210 420 {}
C {devices/lab_pin.sym} -210 420 0 1 {name=l32 lab=vss}
T {7 units of 2/4: cmfb quarter of the sink, low gm for offset, small gate on cmo} -240 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2150 40 0 0 {name=R5 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2150 -20 2150 10 {}
N 2150 70 2150 90 {}
N 2130 40 2130 120 {}
C {devices/lab_pin.sym} 2130 40 0 0 {name=l33 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 2265 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2150 120 0 0 {name=R6 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2150 150 2150 170 {}
N 2130 120 2130 200 {}
T {10 units: 2 MOhm sense, light load on the output} 2265 115 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2150 200 0 0 {name=R7 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2150 230 2150 250 {}
N 2130 200 2130 280 {}
T {10 units: 2 MOhm sense, light load on the output} 2265 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2150 280 0 0 {name=R8 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2150 310 2150 330 {}
N 2130 280 2130 360 {}
T {10 units: 2 MOhm sense, light load on the output} 2265 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2150 360 0 0 {name=R9 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2150 390 2150 410 {}
N 2130 360 2130 440 {}
T {10 units: 2 MOhm sense, light load on the output} 2265 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2150 440 0 0 {name=R10 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2150 470 2150 490 {}
N 2130 440 2130 520 {}
T {10 units: 2 MOhm sense, light load on the output} 2265 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2150 520 0 0 {name=R11 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2150 550 2150 570 {}
N 2130 520 2130 600 {}
T {10 units: 2 MOhm sense, light load on the output} 2265 515 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2150 600 0 0 {name=R12 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2150 630 2150 650 {}
N 2130 600 2130 680 {}
T {10 units: 2 MOhm sense, light load on the output} 2265 595 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2150 680 0 0 {name=R13 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2150 710 2150 730 {}
N 2130 680 2130 760 {}
T {10 units: 2 MOhm sense, light load on the output} 2265 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2150 760 0 0 {name=R14 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2150 790 2150 830 {}
T {10 units: 2 MOhm sense, light load on the output} 2265 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 40 0 0 {name=R15 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2600 -20 2600 10 {}
N 2600 70 2600 90 {}
N 2580 40 2580 120 {}
C {devices/lab_pin.sym} 2580 40 0 0 {name=l34 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 2715 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 120 0 0 {name=R16 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2600 150 2600 170 {}
N 2580 120 2580 200 {}
T {10 units: 2 MOhm sense, light load on the output} 2715 115 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=R17 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2600 230 2600 250 {}
N 2580 200 2580 280 {}
T {10 units: 2 MOhm sense, light load on the output} 2715 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 280 0 0 {name=R18 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2600 310 2600 330 {}
N 2580 280 2580 360 {}
T {10 units: 2 MOhm sense, light load on the output} 2715 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 360 0 0 {name=R19 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2600 390 2600 410 {}
N 2580 360 2580 440 {}
T {10 units: 2 MOhm sense, light load on the output} 2715 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 440 0 0 {name=R20 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2600 470 2600 490 {}
N 2580 440 2580 520 {}
T {10 units: 2 MOhm sense, light load on the output} 2715 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 520 0 0 {name=R21 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2600 550 2600 570 {}
N 2580 520 2580 600 {}
T {10 units: 2 MOhm sense, light load on the output} 2715 515 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 600 0 0 {name=R22 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2600 630 2600 650 {}
N 2580 600 2580 680 {}
T {10 units: 2 MOhm sense, light load on the output} 2715 595 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 680 0 0 {name=R23 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2600 710 2600 730 {}
N 2580 680 2580 760 {}
T {10 units: 2 MOhm sense, light load on the output} 2715 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 760 0 0 {name=R24 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
N 2600 790 2600 830 {}
T {10 units: 2 MOhm sense, light load on the output} 2715 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 130 0 0 {name=C63 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 1960 -20 2000 -20 {}
N 2000 -20 2150 -20 {}
N 2000 -20 2000 100 {}
N 2000 160 2000 830 {}
N 2000 830 2150 830 {}
N 2150 830 2600 830 {}
C {devices/lab_pin.sym} 1960 -20 0 0 {name=l35 lab=outp}
T {0.5 pF across the sense string cancels its pole} 1985 175 0 1 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3050 130 0 0 {name=C64 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 2600 -20 3050 -20 {}
N 3050 -20 3090 -20 {}
N 3050 -20 3050 100 {}
N 3050 160 3050 830 {}
N 2600 830 3050 830 {}
N 3050 830 3280 830 {}
C {devices/lab_pin.sym} 3090 -20 0 1 {name=l36 lab=outn}
T {0.5 pF across the sense string cancels its pole} 3065 175 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 830 0 0 {name=MN10 L=2 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3320 860 3320 900 {}
N 3320 830 3360 830 {}
C {devices/lab_pin.sym} 3360 830 0 1 {name=l37 lab=vss}
T {long and wide for low cmfb offset} 3270 845 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 830 0 1 {name=MN11 L=2 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3580 830 3630 830 {}
N 3540 860 3540 900 {}
N 3320 900 3430 900 {}
N 3430 900 3540 900 {}
N 3430 900 3430 950 {}
N 3540 830 3500 830 {}
C {devices/lab_pin.sym} 3500 830 0 0 {name=l38 lab=vss}
T {long and wide for low cmfb offset} 3590 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3410 980 0 0 {name=MN12 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3430 1010 3430 1080 {}
N 3430 1080 3820 1080 {}
N 3430 980 3470 980 {}
C {devices/lab_pin.sym} 3470 980 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 3390 980 0 0 {name=l40 lab=nbias}
C {devices/lab_pin.sym} 3430 1080 0 0 {name=l41 lab=vss}
T {2 units: 5 uA tail} 3460 1015 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 640 0 0 {name=MP12 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3320 610 3320 540 {}
N 3320 540 3540 540 {}
N 3540 540 3820 540 {}
N 3280 640 3280 720 {}
N 3280 720 3320 720 {}
N 3320 670 3320 720 {}
N 3320 720 3320 760 {}
N 3320 760 3320 800 {}
N 3320 640 3360 640 {}
C {devices/lab_pin.sym} 3360 640 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 3320 540 0 0 {name=l43 lab=vdd}
T {unit size: matching against the cma pole} 3260 600 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 640 0 1 {name=MP13 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3540 610 3540 540 {}
N 3580 640 3580 720 {}
N 3580 720 3540 720 {}
N 3540 670 3540 720 {}
N 3540 720 3540 800 {}
N 3540 640 3500 640 {}
C {devices/lab_pin.sym} 3500 640 0 0 {name=l44 lab=vdd}
T {matches MP12} 3600 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 640 0 0 {name=MP14 L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3820 610 3820 540 {}
N 3320 760 3740 760 {}
N 3740 760 3740 640 {}
N 3740 640 3780 640 {}
N 3820 670 3820 790 {}
N 3820 790 3820 840 {}
N 3820 840 3820 870 {}
N 3820 790 3960 790 {}
N 3820 640 3860 640 {}
C {devices/lab_pin.sym} 3860 640 0 1 {name=l45 lab=vdd}
T {4x MP12: 10 uA into cmo} 3850 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 900 0 0 {name=MN13 L=4 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3780 900 3780 840 {}
N 3780 840 3820 840 {}
N 3820 930 3820 1080 {}
N 3820 900 3860 900 {}
C {devices/lab_pin.sym} 3860 900 0 1 {name=l46 lab=vss}
T {4 units of MN8's 7, cmo pole far above the cm crossover} 3850 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 150 780 0 0 {name=R25 W=2.85 L=393.75 model=res_high_po spiceprefix=X mult=1}
N 100 700 150 700 {}
N 150 700 450 700 {}
N 150 700 150 750 {}
N 150 810 150 830 {}
N 130 780 130 860 {}
C {devices/lab_pin.sym} 100 700 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 130 780 0 0 {name=l48 lab=vss}
T {6 units of 2.85 um: Rf 270k, 0.035 % between halves} 275 775 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 150 860 0 0 {name=R26 W=2.85 L=393.75 model=res_high_po spiceprefix=X mult=1}
N 150 890 150 910 {}
N 130 860 130 940 {}
T {6 units of 2.85 um: Rf 270k, 0.035 % between halves} 275 855 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 150 940 0 0 {name=R27 W=2.85 L=393.75 model=res_high_po spiceprefix=X mult=1}
N 150 970 150 990 {}
N 130 940 130 1020 {}
T {6 units of 2.85 um: Rf 270k, 0.035 % between halves} 275 935 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 150 1020 0 0 {name=R28 W=2.85 L=393.75 model=res_high_po spiceprefix=X mult=1}
N 150 1050 150 1070 {}
N 130 1020 130 1100 {}
T {6 units of 2.85 um: Rf 270k, 0.035 % between halves} 275 1015 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 150 1100 0 0 {name=R29 W=2.85 L=393.75 model=res_high_po spiceprefix=X mult=1}
N 150 1130 150 1150 {}
N 130 1100 130 1180 {}
T {6 units of 2.85 um: Rf 270k, 0.035 % between halves} 275 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 150 1180 0 0 {name=R30 W=2.85 L=393.75 model=res_high_po spiceprefix=X mult=1}
N 150 1210 150 1260 {}
N 50 1260 150 1260 {}
N 150 1260 450 1260 {}
T {6 units of 2.85 um: Rf 270k, 0.035 % between halves} 275 1175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1250 780 0 1 {name=R31 W=2.85 L=393.75 model=res_high_po spiceprefix=X mult=1}
N 1250 700 1300 700 {}
N 950 700 1250 700 {}
N 1250 700 1250 750 {}
N 1250 810 1250 830 {}
N 1270 780 1270 860 {}
C {devices/lab_pin.sym} 1300 700 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} 1270 780 0 1 {name=l50 lab=vss}
T {6 units of 2.85 um: Rf 270k, 0.035 % between halves} 1125 775 0 1 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1250 860 0 1 {name=R32 W=2.85 L=393.75 model=res_high_po spiceprefix=X mult=1}
N 1250 890 1250 910 {}
N 1270 860 1270 940 {}
T {6 units of 2.85 um: Rf 270k, 0.035 % between halves} 1125 855 0 1 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1250 940 0 1 {name=R33 W=2.85 L=393.75 model=res_high_po spiceprefix=X mult=1}
N 1250 970 1250 990 {}
N 1270 940 1270 1020 {}
T {6 units of 2.85 um: Rf 270k, 0.035 % between halves} 1125 935 0 1 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1250 1020 0 1 {name=R34 W=2.85 L=393.75 model=res_high_po spiceprefix=X mult=1}
N 1250 1050 1250 1070 {}
N 1270 1020 1270 1100 {}
T {6 units of 2.85 um: Rf 270k, 0.035 % between halves} 1125 1015 0 1 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1250 1100 0 1 {name=R35 W=2.85 L=393.75 model=res_high_po spiceprefix=X mult=1}
N 1250 1130 1250 1150 {}
N 1270 1100 1270 1180 {}
T {6 units of 2.85 um: Rf 270k, 0.035 % between halves} 1125 1095 0 1 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1250 1180 0 1 {name=R36 W=2.85 L=393.75 model=res_high_po spiceprefix=X mult=1}
N 1250 1210 1250 1260 {}
N 950 1260 1250 1260 {}
N 1250 1260 1350 1260 {}
T {6 units of 2.85 um: Rf 270k, 0.035 % between halves} 1125 1175 0 1 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 980 0 0 {name=C[31:1] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 450 700 450 950 {}
N 450 1010 450 1260 {}
T {31 units of the largest MIM: Cf 56 pF} 465 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 980 0 0 {name=C[62:32] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 950 700 950 950 {}
N 950 1010 950 1260 {}
T {31 units of the largest MIM: Cf 56 pF} 935 1035 0 1 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 270 0 0 {name=CLp[2:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1850 300 1850 520 {}
T {3 units, 6 pF: cm crossover near 3.5 MHz} 1835 310 0 1 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 270 0 0 {name=CLn[2:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N -450 300 -450 520 {}
T {3 units, 6 pF: cm crossover near 3.5 MHz} -435 310 0 0 0.15 0.15 {}
