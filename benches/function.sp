function: demodulated gain and settling after an envelope reversal

.include stimulus.spice
.include clock_points.spice

xdut vdd 0 inp inn outp outn vcm iref clk rst_n test_en test_sel0 test_sel1 hrd_channel
vsup vdd_s 0 {vdd}
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
vten ten_s 0 0
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0

* resolver with 3rd at -26 dBc and 5th at -32 dBc, envelope +1 then -1 from tlo1 + 0.5 ms
.param amp=0.2 tstep={tlo1+0.5m}
bsrc srcd 0 v = time < tlo1 ? 0 : amp * (time < tstep ? 1 : -1)
+ * (sin(2*pi*fcar*(time-tlo1)) + 0.0501*sin(6*pi*fcar*(time-tlo1)) + 0.0251*sin(10*pi*fcar*(time-tlo1)))
binp inp_s 0 v = 0.4 + 0.5*v(srcd)
binn inn_s 0 v = 0.4 - 0.5*v(srcd)

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn clk xdut.lo1
tran 0.2u 2.56875m 0 0.5u
wrdata function.dat v(outp) v(outn)
* lo1's first rise after the clock edge that it follows; a measure that finds no edge voids the run
meas tran clk_edge when v(clk)=0.8 rise=6
meas tran lo1_rise when v(xdut.lo1)=0.8 rise=1
let lo1_delay_ns = (lo1_rise - clk_edge) * 1e9
echo "lo1_delay_ns = $&lo1_delay_ns"
.endc
.end
