pair_gain: conversion gain of both channels of the pair, for the model's agreement

.include stimulus.spice
.include ../spice/hrd_pair.spice
.include ../spice/hrd_pair_cosim.spice

xlegcp cosp_s cosp resolver_leg
xlegcn cosn_s cosn resolver_leg
ccosp cos_outp 0 5p
ccosn cos_outn 0 5p

xdut vdd 0 inp inn cosp cosn outp outn cos_outp cos_outn vcm iref clk rst_n test_en test_sel0 test_sel1
+ hrd_pair_cosim
vsup vdd_s 0 {vdd}
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
vten ten_s 0 0
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0

* zero input, then a clean 200 mV carrier on both windings from tlo1 + 0.15 ms
.param amp=0.2 ton={tlo1+0.15m}
bsrc srcd 0 v = time < ton ? 0 : amp * sin(2*pi*fcar*(time-tlo1))
binp inp_s 0 v = 0.4 + 0.5*v(srcd)
binn inn_s 0 v = 0.4 - 0.5*v(srcd)
bcosp cosp_s 0 v = 0.4 + 0.5*v(srcd)
bcosn cosn_s 0 v = 0.4 - 0.5*v(srcd)

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn cos_outp cos_outn
tran 0.2u 0.51875m 0 0.5u
wrdata pair_gain.dat v(outp) v(outn) v(cos_outp) v(cos_outn)
.endc
.end
