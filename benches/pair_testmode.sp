pair_testmode: both channels' middle-to-outer gain ratios in test mode, as a tester reads them

.include stimulus.spice
.include ../spice/hrd_pair.spice

* reset held, so the counter is static and the test-mode override alone sets both channels' quads;
* both windings get the same DC input
xlegcp cosp_s cosp resolver_leg
xlegcn cosn_s cosn resolver_leg
ccosp cos_outp 0 5p
ccosn cos_outn 0 5p
xdut vdd 0 inp inn cosp cosn outp outn cos_outp cos_outn vcm iref clk rst_n test_en test_sel0 test_sel1
+ hrd_pair
.param sel0=0 sel1=0 polarity=1
vsup vdd_s 0 {vdd}
vrst rst_s 0 0
vten ten_s 0 {vdd}
vsel0 sel0_s 0 {vdd*sel0}
vsel1 sel1_s 0 {vdd*sel1}
vinp inp_s 0 {0.4 + 0.1*polarity}
vinn inn_s 0 {0.4 - 0.1*polarity}
vcosp cosp_s 0 {0.4 + 0.1*polarity}
vcosn cosn_s 0 {0.4 - 0.1*polarity}

.control
set num_threads=1
alterparam sel0=0
alterparam sel1=0
alterparam polarity=1
reset
op
let sin_out = v(outp) - v(outn)
let cos_out = v(cos_outp) - v(cos_outn)
echo "sin_tm_a_plus = $&sin_out"
echo "cos_tm_a_plus = $&cos_out"
alterparam sel0=0
alterparam sel1=0
alterparam polarity=-1
reset
op
let sin_out = v(outp) - v(outn)
let cos_out = v(cos_outp) - v(cos_outn)
echo "sin_tm_a_minus = $&sin_out"
echo "cos_tm_a_minus = $&cos_out"
alterparam sel0=1
alterparam sel1=0
alterparam polarity=1
reset
op
let sin_out = v(outp) - v(outn)
let cos_out = v(cos_outp) - v(cos_outn)
echo "sin_tm_b_plus = $&sin_out"
echo "cos_tm_b_plus = $&cos_out"
alterparam sel0=1
alterparam sel1=0
alterparam polarity=-1
reset
op
let sin_out = v(outp) - v(outn)
let cos_out = v(cos_outp) - v(cos_outn)
echo "sin_tm_b_minus = $&sin_out"
echo "cos_tm_b_minus = $&cos_out"
alterparam sel0=0
alterparam sel1=1
alterparam polarity=1
reset
op
let sin_out = v(outp) - v(outn)
let cos_out = v(cos_outp) - v(cos_outn)
echo "sin_tm_c_plus = $&sin_out"
echo "cos_tm_c_plus = $&cos_out"
alterparam sel0=0
alterparam sel1=1
alterparam polarity=-1
reset
op
let sin_out = v(outp) - v(outn)
let cos_out = v(cos_outp) - v(cos_outn)
echo "sin_tm_c_minus = $&sin_out"
echo "cos_tm_c_minus = $&cos_out"
.endc
.end
