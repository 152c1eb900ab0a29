v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 20 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=sin_inp}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=sin_inn}
C {devices/iopin.sym} -200 80 0 1 {name=p5 lab=sin_ibgm}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=sin_lo0}
C {devices/ipin.sym} -200 120 0 0 {name=p7 lab=sin_lo1}
C {devices/ipin.sym} -200 140 0 0 {name=p8 lab=sin_lo2}
C {devices/ipin.sym} -200 160 0 0 {name=p9 lab=sin_lob0}
C {devices/ipin.sym} -200 180 0 0 {name=p10 lab=sin_lob1}
C {devices/ipin.sym} -200 200 0 0 {name=p11 lab=sin_lob2}
C {devices/opin.sym} 200 0 0 0 {name=p12 lab=sin_sump}
C {devices/opin.sym} 200 20 0 0 {name=p13 lab=sin_sumn}
C {devices/ipin.sym} -200 400 0 0 {name=p14 lab=cos_inp}
C {devices/ipin.sym} -200 420 0 0 {name=p15 lab=cos_inn}
C {devices/iopin.sym} -200 440 0 1 {name=p16 lab=cos_ibgm}
C {devices/ipin.sym} -200 460 0 0 {name=p17 lab=cos_lo0}
C {devices/ipin.sym} -200 480 0 0 {name=p18 lab=cos_lo1}
C {devices/ipin.sym} -200 500 0 0 {name=p19 lab=cos_lo2}
C {devices/ipin.sym} -200 520 0 0 {name=p20 lab=cos_lob0}
C {devices/ipin.sym} -200 540 0 0 {name=p21 lab=cos_lob1}
C {devices/ipin.sym} -200 560 0 0 {name=p22 lab=cos_lob2}
C {devices/opin.sym} 200 360 0 0 {name=p23 lab=cos_sump}
C {devices/opin.sym} 200 380 0 0 {name=p24 lab=cos_sumn}
C {hrd_core.sym} 0 0 0 0 {name=xsin}
T {sin channel} -40 -80 0 0 0.2 0.2 {}
C {hrd_core.sym} 0 360 0 0 {name=xcos}
T {cos channel, mirrored in layout} -40 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 360 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -200 380 0 0 {name=l2 lab=vss}
N -200 0 -80 0 {}
N -200 20 -80 20 {}
N -200 40 -80 40 {}
N -200 60 -80 60 {}
N -200 80 -80 80 {}
N -200 100 -80 100 {}
N -200 120 -80 120 {}
N -200 140 -80 140 {}
N -200 160 -80 160 {}
N -200 180 -80 180 {}
N -200 200 -80 200 {}
N 80 0 200 0 {}
N 80 20 200 20 {}
N -200 360 -80 360 {}
N -200 380 -80 380 {}
N -200 400 -80 400 {}
N -200 420 -80 420 {}
N -200 440 -80 440 {}
N -200 460 -80 460 {}
N -200 480 -80 480 {}
N -200 500 -80 500 {}
N -200 520 -80 520 {}
N -200 540 -80 540 {}
N -200 560 -80 560 {}
N 80 360 200 360 {}
N 80 380 200 380 {}
