pair: gain match, angle error and crosstalk of the quadrature pair

.include stimulus.spice
.include ../spice/hrd_pair.spice
.include ../spice/hrd_pair_cosim.spice

* stimulus.spice drives inp, inn and loads outp, outn: they serve as the sin channel's; the cos
* winding and outputs get the same leg models and loads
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

* rotor angles in 0.2 ms segments from lo1's first rise, each boundary at a carrier zero
* crossing; 90 and 270 follow angles of equal cosine, and 0 and 180 the zero-input start and
* each other, so that what is left of one segment's settling drops out of the crosstalk
.param amp=0.2 seg=0.2m
.param a0=0 a1=180 a2=45 a3=90 a4=315 a5=270 a6=135 a7=225
bang angle 0 v = pi/180 * (time < tlo1+seg ? a0 : time < tlo1+2*seg ? a1 : time < tlo1+3*seg ? a2
+ : time < tlo1+4*seg ? a3 : time < tlo1+5*seg ? a4 : time < tlo1+6*seg ? a5 : time < tlo1+7*seg ? a6 : a7)
bcar car 0 v = time < tlo1 ? 0 : amp * sin(2*pi*fcar*(time-tlo1))
bsinp inp_s 0 v = 0.4 + 0.5*sin(v(angle))*v(car)
bsinn inn_s 0 v = 0.4 - 0.5*sin(v(angle))*v(car)
bcosp cosp_s 0 v = 0.4 + 0.5*cos(v(angle))*v(car)
bcosn cosn_s 0 v = 0.4 - 0.5*cos(v(angle))*v(car)

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn cos_outp cos_outn clk xdut.sin_lo1 xdut.cos_lo1
tran 0.2u 1.66875m 0 0.5u
wrdata pair.dat v(outp) v(outn) v(cos_outp) v(cos_outn)
* lo1's first rise in each channel after the clock edge that it follows
meas tran clk_edge when v(clk)=0.8 rise=6
meas tran sin_lo1_rise when v(xdut.sin_lo1)=0.8 rise=1
meas tran cos_lo1_rise when v(xdut.cos_lo1)=0.8 rise=1
let sin_delay = (sin_lo1_rise - clk_edge) * 1e9
let cos_delay = (cos_lo1_rise - clk_edge) * 1e9
echo "lo1_delay_ns = $&sin_delay"
echo "cos_lo1_delay_ns = $&cos_delay"
.endc
.end
