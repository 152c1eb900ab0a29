v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=24.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=mirror_gate}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {about 0.25 V: unit drains near 0.2 V} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l4 lab=mirror_gate}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=mirror_drain}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 220 0 0 1 {name=l7 lab=vss}
T {wide: low vgs keeps the unit drains at 0.2 V} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M[11:2] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 70 0 1 {name=l8 lab=mirror_drain}
C {devices/lab_pin.sym} 220 130 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l10 lab=mirror_gate}
C {devices/lab_pin.sym} 220 100 0 1 {name=l11 lab=vss}
T {10 units of 1 uA, W/L 1 for vdsat near 0.1 V} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M12 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l48 lab=ibgm}
C {devices/lab_pin.sym} 720 30 0 1 {name=l49 lab=ibgm_cascode}
C {devices/lab_pin.sym} 680 0 0 0 {name=l50 lab=iref}
C {devices/lab_pin.sym} 720 0 0 1 {name=l51 lab=vss}
T {same density as the input cascode} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M[17:13] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 70 0 1 {name=l52 lab=ibgm_cascode}
C {devices/lab_pin.sym} 720 130 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 680 100 0 0 {name=l54 lab=mirror_gate}
C {devices/lab_pin.sym} 720 100 0 1 {name=l55 lab=vss}
T {5 units: 5 uA} 760 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M18 L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l72 lab=ibtia}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l73 lab=ibtia_cascode}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l74 lab=iref}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l75 lab=vss}
T {same density as the input cascode} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M[28:19] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l76 lab=ibtia_cascode}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l78 lab=mirror_gate}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l79 lab=vss}
T {10 units: 10 uA} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M29 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l116 lab=pbias}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l117 lab=pbias_cascode}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l118 lab=iref}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l119 lab=vss}
T {same density as the input cascode} 1760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M[31:30] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l120 lab=pbias_cascode}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l122 lab=mirror_gate}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l123 lab=vss}
T {2 units: 2 uA} 1760 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M[40:32] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l128 lab=sump}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l130 lab=mirror_gate}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l131 lab=vss}
T {9 units: Gm current plus Ix less the trim centre} 2260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M[49:41] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l164 lab=sumn}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l166 lab=mirror_gate}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l167 lab=vss}
T {9 units: Gm current plus Ix less the trim centre} 2760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M50 L=4 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l201 lab=pbias}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l202 lab=pbias}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l203 lab=vdd}
T {W/L 8: low vsg leaves room for the cascoded leg} 3260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=M51 L=4 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l205 lab=trim_ref}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l206 lab=pbias}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l207 lab=vdd}
T {1:1 copy into the reference resistor} 3260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 200 0 0 {name=R2 W=0.35 L=24.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 170 0 1 {name=l208 lab=trim_ref}
C {devices/lab_pin.sym} 3200 230 0 1 {name=l209 lab=vref}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l210 lab=vss}
T {lifts the trim centre 50 mV above vref} 3240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 300 0 0 {name=R3 W=0.35 L=150.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 270 0 1 {name=l211 lab=vref}
C {devices/lab_pin.sym} 3200 330 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l213 lab=vss}
T {2 uA in 150 kOhm gives 0.30 V} 3240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 400 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 370 0 1 {name=l214 lab=vref}
C {devices/lab_pin.sym} 3200 430 0 1 {name=l215 lab=vss}
T {filters the reference} 3240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 0 0 0 {name=M52 L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l217 lab=sense_tail}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l218 lab=pbias}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l219 lab=vdd}
T {quarter of pbias: 0.5 uA split tail} 3760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3950 0 0 0 {name=M53 L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3970 -30 0 1 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 3970 30 0 1 {name=l221 lab=ref_tail}
C {devices/lab_pin.sym} 3930 0 0 0 {name=l222 lab=pbias}
C {devices/lab_pin.sym} 3970 0 0 1 {name=l223 lab=vdd}
T {quarter of pbias: 0.5 uA split tail} 4010 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 100 0 0 {name=M54 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 70 0 1 {name=l224 lab=sense_tail}
C {devices/lab_pin.sym} 3720 130 0 1 {name=l225 lab=sense_drain}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l226 lab=sensep}
C {devices/lab_pin.sym} 3720 100 0 1 {name=l227 lab=sense_tail}
T {wide, well at source: low vsg at ss_cold} 3760 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3950 100 0 0 {name=Mvref[1:0] L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3970 70 0 1 {name=l228 lab=ref_tail}
C {devices/lab_pin.sym} 3970 130 0 1 {name=l229 lab=ref_drain}
C {devices/lab_pin.sym} 3930 100 0 0 {name=l230 lab=vref}
C {devices/lab_pin.sym} 3970 100 0 1 {name=l231 lab=ref_tail}
T {same as the sense devices} 4010 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 200 0 0 {name=M56 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 170 0 1 {name=l232 lab=sense_tail}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l233 lab=sense_drain}
C {devices/lab_pin.sym} 3680 200 0 0 {name=l234 lab=sensen}
C {devices/lab_pin.sym} 3720 200 0 1 {name=l235 lab=sense_tail}
T {wide, well at source: low vsg at ss_cold} 3760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3825 300 0 0 {name=R4 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3825 270 0 1 {name=l240 lab=sense_tail}
C {devices/lab_pin.sym} 3825 330 0 1 {name=l241 lab=degeneration1}
C {devices/lab_pin.sym} 3805 300 0 0 {name=l242 lab=vss}
T {0.86 MOhm in all: sets the servo gm} 3865 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3825 400 0 0 {name=R5 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3825 370 0 1 {name=l243 lab=degeneration1}
C {devices/lab_pin.sym} 3825 430 0 1 {name=l244 lab=degeneration2}
C {devices/lab_pin.sym} 3805 400 0 0 {name=l245 lab=vss}
T {degeneration segment} 3865 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3825 500 0 0 {name=R6 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3825 470 0 1 {name=l246 lab=degeneration2}
C {devices/lab_pin.sym} 3825 530 0 1 {name=l247 lab=degeneration3}
C {devices/lab_pin.sym} 3805 500 0 0 {name=l248 lab=vss}
T {degeneration segment} 3865 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3825 600 0 0 {name=R7 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3825 570 0 1 {name=l249 lab=degeneration3}
C {devices/lab_pin.sym} 3825 630 0 1 {name=l250 lab=ref_tail}
C {devices/lab_pin.sym} 3805 600 0 0 {name=l251 lab=vss}
T {degeneration segment} 3865 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=M58 L=20 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l252 lab=vdd}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l253 lab=return_gate}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l254 lab=return_gate}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l255 lab=vdd}
T {long: offset of the servo} 4260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4450 0 0 0 {name=M59 L=20 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4470 -30 0 1 {name=l256 lab=vdd}
C {devices/lab_pin.sym} 4470 30 0 1 {name=l257 lab=servo_out}
C {devices/lab_pin.sym} 4430 0 0 0 {name=l258 lab=return_gate}
C {devices/lab_pin.sym} 4470 0 0 1 {name=l259 lab=vdd}
T {long: offset of the servo} 4510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 100 0 0 {name=M60 L=20 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 70 0 1 {name=l260 lab=return_gate}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l261 lab=vss}
C {devices/lab_pin.sym} 4180 100 0 0 {name=l262 lab=ref_drain}
C {devices/lab_pin.sym} 4220 100 0 1 {name=l263 lab=vss}
T {unit of the 1:6 divider} 4260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4450 100 0 0 {name=M61 L=20 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4470 70 0 1 {name=l264 lab=servo_out}
C {devices/lab_pin.sym} 4470 130 0 1 {name=l265 lab=vss}
C {devices/lab_pin.sym} 4430 100 0 0 {name=l266 lab=sense_drain}
C {devices/lab_pin.sym} 4470 100 0 1 {name=l267 lab=vss}
T {unit of the 1:6 divider} 4510 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=Mref[5:0] L=20 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 170 0 1 {name=l268 lab=ref_drain}
C {devices/lab_pin.sym} 4220 230 0 1 {name=l269 lab=vss}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l270 lab=ref_drain}
C {devices/lab_pin.sym} 4220 200 0 1 {name=l271 lab=vss}
T {6 units: divides the servo gm by 6} 4260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4450 200 0 0 {name=Msense[5:0] L=20 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4470 170 0 1 {name=l272 lab=sense_drain}
C {devices/lab_pin.sym} 4470 230 0 1 {name=l273 lab=vss}
C {devices/lab_pin.sym} 4430 200 0 0 {name=l274 lab=sense_drain}
C {devices/lab_pin.sym} 4470 200 0 1 {name=l275 lab=vss}
T {6 units: divides the servo gm by 6} 4510 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4325 850 0 0 {name=C2[10:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4325 820 0 1 {name=l316 lab=servo_out}
C {devices/lab_pin.sym} 4325 880 0 1 {name=l317 lab=vss}
T {11 units of the largest MIM, 20 pF: crossover near 3 kHz} 4365 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=M74 L=4 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 -30 0 1 {name=l318 lab=vdd}
C {devices/lab_pin.sym} 5220 30 0 1 {name=l319 lab=trim_tail}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l320 lab=pbias}
C {devices/lab_pin.sym} 5220 0 0 1 {name=l321 lab=vdd}
T {pbias copy, 2 uA: half the trim range} 5260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5450 0 0 0 {name=M75 L=4 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5470 -30 0 1 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 5470 30 0 1 {name=l323 lab=trim_centre}
C {devices/lab_pin.sym} 5430 0 0 0 {name=l324 lab=pbias}
C {devices/lab_pin.sym} 5470 0 0 1 {name=l325 lab=vdd}
T {pbias copy, 2 uA: half the trim range} 5510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 100 0 0 {name=M76 L=0.5 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 70 0 1 {name=l326 lab=trim_tail}
C {devices/lab_pin.sym} 5220 130 0 1 {name=l327 lab=vss}
C {devices/lab_pin.sym} 5180 100 0 0 {name=l328 lab=servo_out}
C {devices/lab_pin.sym} 5220 100 0 1 {name=l329 lab=trim_tail}
T {short, well at source: low vsg at ss_cold} 5260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5450 100 0 0 {name=M77 L=0.5 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5470 70 0 1 {name=l330 lab=trim_centre}
C {devices/lab_pin.sym} 5470 130 0 1 {name=l331 lab=trim_ngate}
C {devices/lab_pin.sym} 5430 100 0 0 {name=l332 lab=trim_ref}
C {devices/lab_pin.sym} 5470 100 0 1 {name=l333 lab=trim_centre}
T {short, well at source: low vsg at ss_cold} 5510 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5325 230 0 0 {name=R8 W=0.35 L=97.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5325 200 0 1 {name=l334 lab=trim_tail}
C {devices/lab_pin.sym} 5325 260 0 1 {name=l335 lab=trim_centre}
C {devices/lab_pin.sym} 5305 230 0 0 {name=l336 lab=vss}
T {100 kOhm: gm_trim rf about 2} 5365 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5450 300 0 0 {name=M[79:78] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5470 270 0 1 {name=l337 lab=trim_ngate}
C {devices/lab_pin.sym} 5470 330 0 1 {name=l338 lab=vss}
C {devices/lab_pin.sym} 5430 300 0 0 {name=l339 lab=trim_ngate}
C {devices/lab_pin.sym} 5470 300 0 1 {name=l340 lab=vss}
T {2 sink units, trim diode} 5510 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 0 0 0 {name=M[81:80] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 -30 0 1 {name=l345 lab=sump}
C {devices/lab_pin.sym} 5720 30 0 1 {name=l346 lab=vss}
C {devices/lab_pin.sym} 5680 0 0 0 {name=l347 lab=trim_ngate}
C {devices/lab_pin.sym} 5720 0 0 1 {name=l348 lab=vss}
T {2 sink units per node} 5760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 200 0 0 {name=M[83:82] L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 170 0 1 {name=l353 lab=sumn}
C {devices/lab_pin.sym} 5720 230 0 1 {name=l354 lab=vss}
C {devices/lab_pin.sym} 5680 200 0 0 {name=l355 lab=trim_ngate}
C {devices/lab_pin.sym} 5720 200 0 1 {name=l356 lab=vss}
T {2 sink units per node} 5760 190 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=ibgm}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=ibtia}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=sump}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=sumn}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=sensep}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=sensen}
