startup: period mean 1 ms after a 20 us supply ramp, against a run from a converged operating point

.include stimulus.spice
.include ../spice/hrd_channel_cosim.spice

xdut vdd 0 inp inn outp outn vcm iref clk rst_n test_en test_sel0 test_sel1 hrd_channel_cosim
.param ramp=0
vsup vdd_s 0 pwl(0 {vdd*(1-ramp)} 20u {vdd})
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
vten ten_s 0 0
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0

* full-scale resolver with harmonics, aligned to lo1
.param amp=0.2
bsrc srcd 0 v = time < tlo1 ? 0 : amp
+ * (sin(2*pi*fcar*(time-tlo1)) + 0.0501*sin(6*pi*fcar*(time-tlo1)) + 0.0251*sin(10*pi*fcar*(time-tlo1)))
binp inp_s 0 v = 0.4 + 0.5*v(srcd)
binn inn_s 0 v = 0.4 - 0.5*v(srcd)

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* benches/startup_pair.py runs the deck twice, the second time with ramp=1 here and above
let ramp = 0
save outp outn xdut.sump xdut.sumn
if ramp = 0
  * the reference is settled well before its last period, which ends at 0.4 ms
  tran 0.2u 0.41m 0 0.5u
  let vsum = (v(xdut.sump) + v(xdut.sumn))/2
  wrdata startup_ref.dat v(outp) v(outn) vsum
else
  * every node starts at zero with the supply
  tran 0.2u 1.01m 0 0.5u uic
  let vsum = (v(xdut.sump) + v(xdut.sumn))/2
  wrdata startup_ramp.dat v(outp) v(outn) vsum
end
.endc
.end
