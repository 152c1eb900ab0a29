hr: third- and fifth-harmonic rejection from segment means

.include stimulus.spice
.include ../spice/hrd_channel_cosim.spice

xdut vdd 0 inp inn outp outn vcm iref clk rst_n test_en test_sel0 test_sel1 hrd_channel_cosim
vsup vdd_s 0 {vdd}
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
vten ten_s 0 0
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0

* 0.2 ms segments from tlo1 + 0.1 ms: zero, 3 fc at 0 and 90 deg, 5 fc at 0 and 90, fc at 0 and 90
* small outputs first, so that no large mean precedes a small one
.param amp=0.2 hs={tlo1+0.1m} seg=0.2m
bsrc srcd 0 v = amp * (time < hs+seg ? 0
+ : time < hs+2*seg ? sin(6*pi*fcar*(time-tlo1))
+ : time < hs+3*seg ? cos(6*pi*fcar*(time-tlo1))
+ : time < hs+4*seg ? sin(10*pi*fcar*(time-tlo1))
+ : time < hs+5*seg ? cos(10*pi*fcar*(time-tlo1))
+ : time < hs+6*seg ? sin(2*pi*fcar*(time-tlo1))
+ : cos(2*pi*fcar*(time-tlo1)))
binp inp_s 0 v = 0.4 + 0.5*v(srcd)
binn inn_s 0 v = 0.4 - 0.5*v(srcd)

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn xdut.sump xdut.sumn clk xdut.lo1
tran 0.2u 1.56875m 0 0.5u
let vsum = (v(xdut.sump) + v(xdut.sumn))/2
wrdata hr.dat v(outp) v(outn) vsum
* lo1's first rise after the clock edge that it follows; a measure that finds no edge voids the run
meas tran clk_edge when v(clk)=0.8 rise=6
meas tran lo1_rise when v(xdut.lo1)=0.8 rise=1
let lo1_delay_ns = (lo1_rise - clk_edge) * 1e9
echo "lo1_delay_ns = $&lo1_delay_ns"
.endc
.end
