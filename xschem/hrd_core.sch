v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 560 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 20 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 40 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -200 60 0 1 {name=p5 lab=ibgm}
C {devices/ipin.sym} 460 -140 0 0 {name=p6 lab=lo0}
C {devices/ipin.sym} 460 160 0 0 {name=p7 lab=lo1}
C {devices/ipin.sym} 460 460 0 0 {name=p8 lab=lo2}
C {devices/ipin.sym} 460 -120 0 0 {name=p9 lab=lob0}
C {devices/ipin.sym} 460 180 0 0 {name=p10 lab=lob1}
C {devices/ipin.sym} 460 480 0 0 {name=p11 lab=lob2}
C {devices/opin.sym} 800 -200 0 0 {name=p12 lab=sump}
C {devices/opin.sym} 800 420 0 0 {name=p13 lab=sumn}
C {hrd_gm.sym} 0 0 0 0 {name=xgm}
T {5 : 7 : 5 unit pairs} -60 -100 0 0 0.2 0.2 {}
C {hrd_quad.sym} 580 -200 0 0 {name=xqa}
T {path a, lo0 at 0 degrees} 520 -300 0 0 0.2 0.2 {}
C {hrd_quad.sym} 580 100 0 0 {name=xqb}
T {path b, lo1 at 45 degrees} 520 0 0 0 0.2 0.2 {}
C {hrd_quad.sym} 580 400 0 0 {name=xqc}
T {path c, lo2 at 90 degrees} 520 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 460 100 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 460 400 0 0 {name=l3 lab=vss}
N -200 0 -80 0 {}
N -200 20 -80 20 {}
N -200 40 -80 40 {}
N -200 60 -80 60 {}
N 80 0 320 0 {}
N 320 0 320 -180 {}
N 320 -180 500 -180 {}
N 80 20 360 20 {}
N 360 20 360 -160 {}
N 360 -160 500 -160 {}
N 80 40 280 40 {}
N 280 40 280 120 {}
N 280 120 500 120 {}
N 80 60 240 60 {}
N 240 60 240 140 {}
N 240 140 500 140 {}
N 80 80 200 80 {}
N 200 80 200 420 {}
N 200 420 500 420 {}
N 80 100 160 100 {}
N 160 100 160 440 {}
N 160 440 500 440 {}
N 460 -200 500 -200 {}
N 460 100 500 100 {}
N 460 400 500 400 {}
N 460 -140 500 -140 {}
N 460 -120 500 -120 {}
N 460 160 500 160 {}
N 460 180 500 180 {}
N 460 460 500 460 {}
N 460 480 500 480 {}
N 660 -200 720 -200 {}
N 720 -200 800 -200 {}
N 720 -200 720 100 {}
N 720 100 720 400 {}
N 660 100 720 100 {}
N 660 400 720 400 {}
N 660 -180 760 -180 {}
N 760 -180 760 120 {}
N 760 120 760 420 {}
N 660 120 760 120 {}
N 660 420 760 420 {}
N 760 420 800 420 {}
