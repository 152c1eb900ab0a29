v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=inn}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=ibgm}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=ia_p}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=ia_n}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=ib_p}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=ib_n}
C {devices/opin.sym} -400 -40 0 0 {name=p9 lab=ic_p}
C {devices/opin.sym} -400 -20 0 0 {name=p10 lab=ic_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Ma[5:1] L=0.25 W=80 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=src_a_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ia_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {outer weight unit, wide and short for low Vsg} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mta[5:1] L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=ibgm}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=src_a_p}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {0.5 uA unit tail, W/L of 1 for small Vsd(sat)} 610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Ma[10:6] L=0.25 W=80 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l41 lab=src_a_n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l42 lab=inn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l43 lab=ia_p}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l44 lab=vdd}
T {outer weight unit, wide and short for low Vsg} 110 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=Mta[10:6] L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l46 lab=ibgm}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l47 lab=src_a_n}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l48 lab=vdd}
T {0.5 uA unit tail, W/L of 1 for small Vsd(sat)} 610 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=Ra1 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l81 lab=src_a_p}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l82 lab=deg_a_1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l83 lab=vdd}
T {Ru, 7 in series across the outer pair} 1090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 240 0 0 {name=Ra2 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 210 0 1 {name=l84 lab=deg_a_1}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l85 lab=deg_a_2}
C {devices/lab_pin.sym} 980 240 0 0 {name=l86 lab=vdd}
T {Ru, 7 in series across the outer pair} 1090 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 480 0 0 {name=Ra3 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l87 lab=deg_a_2}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l88 lab=deg_a_3}
C {devices/lab_pin.sym} 980 480 0 0 {name=l89 lab=vdd}
T {Ru, 7 in series across the outer pair} 1090 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 720 0 0 {name=Ra4 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 690 0 1 {name=l90 lab=deg_a_3}
C {devices/lab_pin.sym} 1000 750 0 1 {name=l91 lab=deg_a_4}
C {devices/lab_pin.sym} 980 720 0 0 {name=l92 lab=vdd}
T {Ru, 7 in series across the outer pair} 1090 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 960 0 0 {name=Ra5 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l93 lab=deg_a_4}
C {devices/lab_pin.sym} 1000 990 0 1 {name=l94 lab=deg_a_5}
C {devices/lab_pin.sym} 980 960 0 0 {name=l95 lab=vdd}
T {Ru, 7 in series across the outer pair} 1090 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=Ra6 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l96 lab=deg_a_5}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l97 lab=deg_a_6}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l98 lab=vdd}
T {Ru, 7 in series across the outer pair} 1090 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1440 0 0 {name=Ra7 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1410 0 1 {name=l99 lab=deg_a_6}
C {devices/lab_pin.sym} 1000 1470 0 1 {name=l100 lab=src_a_n}
C {devices/lab_pin.sym} 980 1440 0 0 {name=l101 lab=vdd}
T {Ru, 7 in series across the outer pair} 1090 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mb[7:1] L=0.25 W=80 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l102 lab=src_b_p}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l103 lab=inp}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l104 lab=ib_n}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l105 lab=vdd}
T {middle weight unit, wide and short for low Vsg} 1610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mtb[7:1] L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l107 lab=ibgm}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l108 lab=src_b_p}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l109 lab=vdd}
T {0.5 uA unit tail, W/L of 1 for small Vsd(sat)} 2110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1680 0 0 {name=Mb[14:8] L=0.25 W=80 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1650 0 1 {name=l158 lab=src_b_n}
C {devices/lab_pin.sym} 1480 1680 0 0 {name=l159 lab=inn}
C {devices/lab_pin.sym} 1520 1710 0 1 {name=l160 lab=ib_p}
C {devices/lab_pin.sym} 1520 1680 0 1 {name=l161 lab=vdd}
T {middle weight unit, wide and short for low Vsg} 1610 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1680 0 0 {name=Mtb[14:8] L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1650 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1980 1680 0 0 {name=l163 lab=ibgm}
C {devices/lab_pin.sym} 2020 1710 0 1 {name=l164 lab=src_b_n}
C {devices/lab_pin.sym} 2020 1680 0 1 {name=l165 lab=vdd}
T {0.5 uA unit tail, W/L of 1 for small Vsd(sat)} 2110 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=Rb1 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l214 lab=src_b_p}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l215 lab=deg_b_1}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l216 lab=vdd}
T {Ru, 5 in series across the middle pair} 2590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 240 0 0 {name=Rb2 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 210 0 1 {name=l217 lab=deg_b_1}
C {devices/lab_pin.sym} 2500 270 0 1 {name=l218 lab=deg_b_2}
C {devices/lab_pin.sym} 2480 240 0 0 {name=l219 lab=vdd}
T {Ru, 5 in series across the middle pair} 2590 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 480 0 0 {name=Rb3 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 450 0 1 {name=l220 lab=deg_b_2}
C {devices/lab_pin.sym} 2500 510 0 1 {name=l221 lab=deg_b_3}
C {devices/lab_pin.sym} 2480 480 0 0 {name=l222 lab=vdd}
T {Ru, 5 in series across the middle pair} 2590 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 720 0 0 {name=Rb4 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 690 0 1 {name=l223 lab=deg_b_3}
C {devices/lab_pin.sym} 2500 750 0 1 {name=l224 lab=deg_b_4}
C {devices/lab_pin.sym} 2480 720 0 0 {name=l225 lab=vdd}
T {Ru, 5 in series across the middle pair} 2590 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 960 0 0 {name=Rb5 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 930 0 1 {name=l226 lab=deg_b_4}
C {devices/lab_pin.sym} 2500 990 0 1 {name=l227 lab=src_b_n}
C {devices/lab_pin.sym} 2480 960 0 0 {name=l228 lab=vdd}
T {Ru, 5 in series across the middle pair} 2590 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=Mc[5:1] L=0.25 W=80 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l229 lab=src_c_p}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l230 lab=inp}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l231 lab=ic_n}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l232 lab=vdd}
T {outer weight unit, wide and short for low Vsg} 3110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=Mtc[5:1] L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l234 lab=ibgm}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l235 lab=src_c_p}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l236 lab=vdd}
T {0.5 uA unit tail, W/L of 1 for small Vsd(sat)} 3610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1200 0 0 {name=Mc[10:6] L=0.25 W=80 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l269 lab=src_c_n}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l270 lab=inn}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l271 lab=ic_p}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l272 lab=vdd}
T {outer weight unit, wide and short for low Vsg} 3110 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1200 0 0 {name=Mtc[10:6] L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 1170 0 1 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l274 lab=ibgm}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l275 lab=src_c_n}
C {devices/lab_pin.sym} 3520 1200 0 1 {name=l276 lab=vdd}
T {0.5 uA unit tail, W/L of 1 for small Vsd(sat)} 3610 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 0 0 0 {name=Rc1 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 -30 0 1 {name=l309 lab=src_c_p}
C {devices/lab_pin.sym} 4000 30 0 1 {name=l310 lab=deg_c_1}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l311 lab=vdd}
T {Ru, 7 in series across the outer pair} 4090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 240 0 0 {name=Rc2 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 210 0 1 {name=l312 lab=deg_c_1}
C {devices/lab_pin.sym} 4000 270 0 1 {name=l313 lab=deg_c_2}
C {devices/lab_pin.sym} 3980 240 0 0 {name=l314 lab=vdd}
T {Ru, 7 in series across the outer pair} 4090 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 480 0 0 {name=Rc3 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 450 0 1 {name=l315 lab=deg_c_2}
C {devices/lab_pin.sym} 4000 510 0 1 {name=l316 lab=deg_c_3}
C {devices/lab_pin.sym} 3980 480 0 0 {name=l317 lab=vdd}
T {Ru, 7 in series across the outer pair} 4090 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 720 0 0 {name=Rc4 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 690 0 1 {name=l318 lab=deg_c_3}
C {devices/lab_pin.sym} 4000 750 0 1 {name=l319 lab=deg_c_4}
C {devices/lab_pin.sym} 3980 720 0 0 {name=l320 lab=vdd}
T {Ru, 7 in series across the outer pair} 4090 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 960 0 0 {name=Rc5 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 930 0 1 {name=l321 lab=deg_c_4}
C {devices/lab_pin.sym} 4000 990 0 1 {name=l322 lab=deg_c_5}
C {devices/lab_pin.sym} 3980 960 0 0 {name=l323 lab=vdd}
T {Ru, 7 in series across the outer pair} 4090 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 1200 0 0 {name=Rc6 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 1170 0 1 {name=l324 lab=deg_c_5}
C {devices/lab_pin.sym} 4000 1230 0 1 {name=l325 lab=deg_c_6}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l326 lab=vdd}
T {Ru, 7 in series across the outer pair} 4090 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 1440 0 0 {name=Rc7 W=0.35 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 1410 0 1 {name=l327 lab=deg_c_6}
C {devices/lab_pin.sym} 4000 1470 0 1 {name=l328 lab=src_c_n}
C {devices/lab_pin.sym} 3980 1440 0 0 {name=l329 lab=vdd}
T {Ru, 7 in series across the outer pair} 4090 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=Md[10:1] L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l330 lab=vdd}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l331 lab=ibgm}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l332 lab=ibgm}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l333 lab=vdd}
T {tail unit as diode, 10 of them take 5 uA} 4610 -10 0 0 0.2 0.2 {}
