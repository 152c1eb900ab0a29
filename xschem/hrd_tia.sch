v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=sump}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=sumn}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=fbp}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=fbn}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -400 -40 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} -400 -20 0 0 {name=p10 lab=ibtia}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=cmo}
C {devices/ipin.sym} -400 20 0 0 {name=p12 lab=cmi}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ibtia}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibtia}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4 units: ibtia diode, 10 uA} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=1 W=480 nf=48 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibtia}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {48 units: 120 uA tail for 1 mS per side} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=1 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ibtia}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {2 units: 5 uA into nbias} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP4 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=ncas}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=ibtia}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {1 unit: 2.5 uA into ncas} 940 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN1 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {2 units: nbias diode, area for sink matching} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=ncas}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=ncas}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=ncasr}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {MN4 density at 2.5 uA} 1540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R1 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l25 lab=ncasr}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l26 lab=ncasm}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l27 lab=vss}
T {2 units: 0.22 V of sink headroom} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R2 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l28 lab=ncasm}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=vss}
T {2 units: 0.22 V of sink headroom} 2140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l31 lab=pcas}
C {devices/lab_pin.sym} -20 200 0 0 {name=l32 lab=nbias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l34 lab=vss}
T {1 unit: 2.5 uA through MP5} 40 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP5 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l35 lab=pcas}
C {devices/lab_pin.sym} 280 200 0 0 {name=l36 lab=pcas}
C {devices/lab_pin.sym} 320 170 0 1 {name=l37 lab=pcasr}
C {devices/lab_pin.sym} 320 200 0 0 {name=l38 lab=vdd}
T {MP10 density at 2.5 uA} 340 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 600 230 0 1 {name=l40 lab=pcasm}
C {devices/lab_pin.sym} 580 200 0 0 {name=l41 lab=vss}
T {2 units: about 0.2 V across MP8, MP9, the rest to MP10 at 1.25 V out} 640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=R4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 1 {name=l42 lab=pcasm}
C {devices/lab_pin.sym} 900 230 0 1 {name=l43 lab=pcasr}
C {devices/lab_pin.sym} 880 200 0 0 {name=l44 lab=vss}
T {2 units: about 0.2 V across MP8, MP9, the rest to MP10 at 1.25 V out} 940 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP6 L=0.35 W=500 nf=50 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l45 lab=foldn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 lab=sump}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l48 lab=tail}
T {gm 1 mS at 60 uA, L=0.35 keeps the tail saturated at ss_cold} 1240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MP7 L=0.35 W=500 nf=50 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l49 lab=foldp}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l50 lab=sumn}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l51 lab=tail}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l52 lab=tail}
T {gm 1 mS at 60 uA, L=0.35 keeps the tail saturated at ss_cold} 1540 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP8 L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l53 lab=topp}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l54 lab=ibtia}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l56 lab=vdd}
T {4 units: 10 uA branch} 1840 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MP9 L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l57 lab=topn}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l58 lab=ibtia}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l60 lab=vdd}
T {4 units: 10 uA branch} 2140 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP10 L=0.5 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l61 lab=outp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l62 lab=pcas}
C {devices/lab_pin.sym} 20 370 0 1 {name=l63 lab=topp}
C {devices/lab_pin.sym} 20 400 0 0 {name=l64 lab=vdd}
T {4x MP5: low vdsat for the top of the swing at 1.62 V and 125 C} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MP11 L=0.5 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 430 0 1 {name=l65 lab=outn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l66 lab=pcas}
C {devices/lab_pin.sym} 320 370 0 1 {name=l67 lab=topn}
C {devices/lab_pin.sym} 320 400 0 0 {name=l68 lab=vdd}
T {4x MP5: low vdsat for the top of the swing at 1.62 V and 125 C} 340 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN4 L=1 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 1 {name=l69 lab=outp}
C {devices/lab_pin.sym} 580 400 0 0 {name=l70 lab=ncas}
C {devices/lab_pin.sym} 620 430 0 1 {name=l71 lab=foldp}
C {devices/lab_pin.sym} 620 400 0 0 {name=l72 lab=vss}
T {3x MN2, L=1 for output resistance} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MN5 L=1 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 1 {name=l73 lab=outn}
C {devices/lab_pin.sym} 880 400 0 0 {name=l74 lab=ncas}
C {devices/lab_pin.sym} 920 430 0 1 {name=l75 lab=foldn}
C {devices/lab_pin.sym} 920 400 0 0 {name=l76 lab=vss}
T {3x MN2, L=1 for output resistance} 940 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN6 L=1 W=60 nf=15 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l77 lab=foldp}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l78 lab=nbias}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l80 lab=vss}
T {15 units: fixed part of the sink} 1240 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MN7 L=1 W=60 nf=15 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l81 lab=foldn}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l82 lab=nbias}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l84 lab=vss}
T {15 units: fixed part of the sink} 1540 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MN8 L=1 W=56 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l85 lab=foldp}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l86 lab=cmi}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l88 lab=vss}
T {14 units: cmfb part of the sink} 1840 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MN9 L=1 W=56 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l89 lab=foldn}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l90 lab=cmi}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l92 lab=vss}
T {14 units: cmfb part of the sink} 2140 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R5 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l93 lab=outp}
C {devices/lab_pin.sym} 0 630 0 1 {name=l94 lab=senp1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l95 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R6 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 0 1 {name=l96 lab=senp1}
C {devices/lab_pin.sym} 300 630 0 1 {name=l97 lab=senp2}
C {devices/lab_pin.sym} 280 600 0 0 {name=l98 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 340 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R7 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 1 {name=l99 lab=senp2}
C {devices/lab_pin.sym} 600 630 0 1 {name=l100 lab=senp3}
C {devices/lab_pin.sym} 580 600 0 0 {name=l101 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=R8 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 570 0 1 {name=l102 lab=senp3}
C {devices/lab_pin.sym} 900 630 0 1 {name=l103 lab=senp4}
C {devices/lab_pin.sym} 880 600 0 0 {name=l104 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 940 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R9 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l105 lab=senp4}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l106 lab=senp5}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l107 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 1240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=R10 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l108 lab=senp5}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l109 lab=senp6}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l110 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 1540 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R11 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l111 lab=senp6}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l112 lab=senp7}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l113 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 1840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2100 600 0 0 {name=R12 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l114 lab=senp7}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l115 lab=senp8}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l116 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 2140 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R13 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l117 lab=senp8}
C {devices/lab_pin.sym} 0 830 0 1 {name=l118 lab=senp9}
C {devices/lab_pin.sym} -20 800 0 0 {name=l119 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=R14 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 770 0 1 {name=l120 lab=senp9}
C {devices/lab_pin.sym} 300 830 0 1 {name=l121 lab=vcs}
C {devices/lab_pin.sym} 280 800 0 0 {name=l122 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 340 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R15 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 770 0 1 {name=l123 lab=outn}
C {devices/lab_pin.sym} 600 830 0 1 {name=l124 lab=senn1}
C {devices/lab_pin.sym} 580 800 0 0 {name=l125 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 640 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 800 0 0 {name=R16 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 770 0 1 {name=l126 lab=senn1}
C {devices/lab_pin.sym} 900 830 0 1 {name=l127 lab=senn2}
C {devices/lab_pin.sym} 880 800 0 0 {name=l128 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 940 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=R17 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l129 lab=senn2}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l130 lab=senn3}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l131 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 1240 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 800 0 0 {name=R18 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l132 lab=senn3}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l133 lab=senn4}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l134 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 1540 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 800 0 0 {name=R19 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l135 lab=senn4}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l136 lab=senn5}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l137 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 1840 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2100 800 0 0 {name=R20 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l138 lab=senn5}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l139 lab=senn6}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l140 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 2140 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R21 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l141 lab=senn6}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l142 lab=senn7}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l143 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 40 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=R22 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 970 0 1 {name=l144 lab=senn7}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l145 lab=senn8}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l146 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 340 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=R23 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 970 0 1 {name=l147 lab=senn8}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l148 lab=senn9}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l149 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 640 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=R24 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 970 0 1 {name=l150 lab=senn9}
C {devices/lab_pin.sym} 900 1030 0 1 {name=l151 lab=vcs}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l152 lab=vss}
T {10 units: 2 MOhm sense, light load on the output} 940 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C63 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l153 lab=outp}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l154 lab=vcs}
T {0.5 pF across the sense string cancels its pole} 1240 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=C64 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l155 lab=outn}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l156 lab=vcs}
T {0.5 pF across the sense string cancels its pole} 1540 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MN10 L=2 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l157 lab=cma}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l158 lab=vcs}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l159 lab=cms}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l160 lab=vss}
T {long and wide for low cmfb offset} 1840 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MN11 L=2 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l161 lab=cmb}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l162 lab=vcm}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l163 lab=cms}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l164 lab=vss}
T {long and wide for low cmfb offset} 2140 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN12 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l165 lab=cms}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l166 lab=nbias}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l168 lab=vss}
T {2 units: 5 uA tail} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MP12 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l169 lab=cma}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l170 lab=cma}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l172 lab=vdd}
T {unit size: matching against the cma pole} 340 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MP13 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l173 lab=cmb}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l174 lab=cmb}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l176 lab=vdd}
T {matches MP12} 640 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MP14 L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l177 lab=cmo}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l178 lab=cma}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l180 lab=vdd}
T {4x MP12: 10 uA into cmo} 940 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MN13 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l181 lab=cmo}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l182 lab=cmo}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l184 lab=vss}
T {4 units: 2/7 of MN8, cmo pole far above the cm crossover} 1240 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=R25 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l185 lab=outn}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l186 lab=rfp1}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l187 lab=vss}
T {6 units: Rf 270k} 1540 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=R26 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l188 lab=rfp1}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l189 lab=rfp2}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l190 lab=vss}
T {6 units: Rf 270k} 1840 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1200 0 0 {name=R27 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l191 lab=rfp2}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l192 lab=rfp3}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l193 lab=vss}
T {6 units: Rf 270k} 2140 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=R28 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l194 lab=rfp3}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l195 lab=rfp4}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l196 lab=vss}
T {6 units: Rf 270k} 40 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 1400 0 0 {name=R29 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1370 0 1 {name=l197 lab=rfp4}
C {devices/lab_pin.sym} 300 1430 0 1 {name=l198 lab=rfp5}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l199 lab=vss}
T {6 units: Rf 270k} 340 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=R30 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1370 0 1 {name=l200 lab=rfp5}
C {devices/lab_pin.sym} 600 1430 0 1 {name=l201 lab=fbp}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l202 lab=vss}
T {6 units: Rf 270k} 640 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 1400 0 0 {name=R31 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1370 0 1 {name=l203 lab=outp}
C {devices/lab_pin.sym} 900 1430 0 1 {name=l204 lab=rfn1}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l205 lab=vss}
T {6 units: Rf 270k} 940 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1400 0 0 {name=R32 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l206 lab=rfn1}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l207 lab=rfn2}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l208 lab=vss}
T {6 units: Rf 270k} 1240 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1400 0 0 {name=R33 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1370 0 1 {name=l209 lab=rfn2}
C {devices/lab_pin.sym} 1500 1430 0 1 {name=l210 lab=rfn3}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l211 lab=vss}
T {6 units: Rf 270k} 1540 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1400 0 0 {name=R34 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1370 0 1 {name=l212 lab=rfn3}
C {devices/lab_pin.sym} 1800 1430 0 1 {name=l213 lab=rfn4}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l214 lab=vss}
T {6 units: Rf 270k} 1840 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1400 0 0 {name=R35 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1370 0 1 {name=l215 lab=rfn4}
C {devices/lab_pin.sym} 2100 1430 0 1 {name=l216 lab=rfn5}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l217 lab=vss}
T {6 units: Rf 270k} 2140 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=R36 W=0.35 L=44.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l218 lab=rfn5}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l219 lab=fbn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l220 lab=vss}
T {6 units: Rf 270k} 40 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=C[31:1] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1570 0 1 {name=l221 lab=outn}
C {devices/lab_pin.sym} 300 1630 0 1 {name=l222 lab=fbp}
T {31 units of the largest MIM: Cf 56 pF} 340 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=C[62:32] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l283 lab=outp}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l284 lab=fbn}
T {31 units of the largest MIM: Cf 56 pF} 40 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2400 0 0 {name=CLp[2:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 1 {name=l401 lab=outp}
C {devices/lab_pin.sym} 300 2430 0 1 {name=l402 lab=vss}
T {3 units, 6 pF: cm crossover near 3.5 MHz} 340 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2400 0 0 {name=CLn[2:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l403 lab=outn}
C {devices/lab_pin.sym} 600 2430 0 1 {name=l404 lab=vss}
T {3 units, 6 pF: cm crossover near 3.5 MHz} 640 2440 0 0 0.15 0.15 {}
