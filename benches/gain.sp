gain: conversion gain, output common mode and supply power

.include stimulus.spice
.include ../spice/hrd_channel_cosim.spice

xdut vdd 0 inp inn outp outn vcm iref clk rst_n test_en test_sel0 test_sel1 hrd_channel_cosim
vsup vdd_s 0 {vdd}
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
vten ten_s 0 0
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0

* zero input, then a clean 200 mV carrier from tlo1 + 0.3 ms
.param amp=0.2 ton={tlo1+0.3m}
bsrc srcd 0 v = time < ton ? 0 : amp * sin(2*pi*fcar*(time-tlo1))
binp inp_s 0 v = 0.4 + 0.5*v(srcd)
binn inn_s 0 v = 0.4 - 0.5*v(srcd)

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vdd_s vsup#branch clk xdut.lo1
tran 0.2u 1.06875m 0 0.5u
let psup = -v(vdd_s)*i(vsup)
wrdata gain.dat v(outp) v(outn) psup
* lo1's first rise after the clock edge that it follows; a measure that finds no edge voids the run
meas tran clk_edge when v(clk)=0.8 rise=6
meas tran lo1_rise when v(xdut.lo1)=0.8 rise=1
let lo1_delay_ns = (lo1_rise - clk_edge) * 1e9
echo "lo1_delay_ns = $&lo1_delay_ns"
.endc
.end
