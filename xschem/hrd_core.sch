v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=ibgm}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=lo0}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=lo1}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=lo2}
C {devices/ipin.sym} -400 -40 0 0 {name=p9 lab=lob0}
C {devices/ipin.sym} -400 -20 0 0 {name=p10 lab=lob1}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=lob2}
C {devices/opin.sym} -400 20 0 0 {name=p12 lab=sump}
C {devices/opin.sym} -400 40 0 0 {name=p13 lab=sumn}
C {hrd_gm.sym} 0 0 0 0 {name=xgm}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} -80 60 0 0 {name=l4 lab=ibgm}
C {devices/lab_pin.sym} 80 0 0 1 {name=l5 lab=ia_p}
C {devices/lab_pin.sym} 80 20 0 1 {name=l6 lab=ia_n}
C {devices/lab_pin.sym} 80 40 0 1 {name=l7 lab=ib_p}
C {devices/lab_pin.sym} 80 60 0 1 {name=l8 lab=ib_n}
C {devices/lab_pin.sym} 80 80 0 1 {name=l9 lab=ic_p}
C {devices/lab_pin.sym} 80 100 0 1 {name=l10 lab=ic_n}
T {5 : 7 : 5 unit pairs} -60 -100 0 0 0.2 0.2 {}
C {hrd_quad.sym} 500 0 0 0 {name=xqa}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 20 0 0 {name=l12 lab=ia_p}
C {devices/lab_pin.sym} 420 40 0 0 {name=l13 lab=ia_n}
C {devices/lab_pin.sym} 420 60 0 0 {name=l14 lab=lo0}
C {devices/lab_pin.sym} 420 80 0 0 {name=l15 lab=lob0}
C {devices/lab_pin.sym} 580 0 0 1 {name=l16 lab=sump}
C {devices/lab_pin.sym} 580 20 0 1 {name=l17 lab=sumn}
T {path a, lo0 at 0 degrees} 440 -100 0 0 0.2 0.2 {}
C {hrd_quad.sym} 500 300 0 0 {name=xqb}
C {devices/lab_pin.sym} 420 300 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l19 lab=ib_p}
C {devices/lab_pin.sym} 420 340 0 0 {name=l20 lab=ib_n}
C {devices/lab_pin.sym} 420 360 0 0 {name=l21 lab=lo1}
C {devices/lab_pin.sym} 420 380 0 0 {name=l22 lab=lob1}
C {devices/lab_pin.sym} 580 300 0 1 {name=l23 lab=sump}
C {devices/lab_pin.sym} 580 320 0 1 {name=l24 lab=sumn}
T {path b, lo1 at 45 degrees} 440 200 0 0 0.2 0.2 {}
C {hrd_quad.sym} 500 600 0 0 {name=xqc}
C {devices/lab_pin.sym} 420 600 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 620 0 0 {name=l26 lab=ic_p}
C {devices/lab_pin.sym} 420 640 0 0 {name=l27 lab=ic_n}
C {devices/lab_pin.sym} 420 660 0 0 {name=l28 lab=lo2}
C {devices/lab_pin.sym} 420 680 0 0 {name=l29 lab=lob2}
C {devices/lab_pin.sym} 580 600 0 1 {name=l30 lab=sump}
C {devices/lab_pin.sym} 580 620 0 1 {name=l31 lab=sumn}
T {path c, lo2 at 90 degrees} 440 500 0 0 0.2 0.2 {}
