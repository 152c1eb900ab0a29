pair_iref: headroom and output currents of the pair's reference mirror

.include stimulus.spice
.include ../spice/hrd_pair.spice

* the whole pair with its sequencer as transistors, held in reset, so every quad crosses and the
* sinks are not chopped, with both windings at their common mode
xlegcp cosp_s cosp resolver_leg
xlegcn cosn_s cosn resolver_leg
ccosp cos_outp 0 5p
ccosn cos_outn 0 5p
xdut vdd 0 inp inn cosp cosn outp outn cos_outp cos_outn vcm iref clk rst_n test_en test_sel0 test_sel1
+ hrd_pair
vsup vdd_s 0 {vdd}
vrst rst_s 0 0
vten ten_s 0 0
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0
vinp inp_s 0 0.4
vinn inn_s 0 0.4
vcosp cosp_s 0 0.4
vcosn cosn_s 0 0.4

.control
set num_threads=1
op
show m : vds vdsat vgs > pair_iref.txt
let sin_current = 1e6 * @m.xdut.xana.xiref.xmp4.msky130_fd_pr__pfet_01v8[id]
let cos_current = 1e6 * @m.xdut.xana.xiref.xmp6.msky130_fd_pr__pfet_01v8[id]
echo "sin_ua = $&sin_current"
echo "cos_ua = $&cos_current"
.endc
.end
