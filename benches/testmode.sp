testmode: middle-to-outer gain ratio from opposite DC inputs on each selected path

.include stimulus.spice

* reset held, so the counter is static and the test-mode override alone sets the quads
xdut vdd 0 inp inn outp outn vcm iref clk rst_n test_en test_sel0 test_sel1 hrd_channel
.param sel0=0 sel1=0 polarity=1
vsup vdd_s 0 {vdd}
vrst rst_s 0 0
vten ten_s 0 {vdd}
vsel0 sel0_s 0 {vdd*sel0}
vsel1 sel1_s 0 {vdd*sel1}
vinp inp_s 0 {0.4 + 0.1*polarity}
vinn inn_s 0 {0.4 - 0.1*polarity}

.control
set num_threads=1
op
let out = v(outp) - v(outn)
echo "tm_a_plus = $&out"
alterparam polarity=-1
reset
op
let out = v(outp) - v(outn)
echo "tm_a_minus = $&out"
alterparam sel0=1
alterparam polarity=1
reset
op
let out = v(outp) - v(outn)
echo "tm_b_plus = $&out"
alterparam polarity=-1
reset
op
let out = v(outp) - v(outn)
echo "tm_b_minus = $&out"
alterparam sel0=0
alterparam sel1=1
alterparam polarity=1
reset
op
let out = v(outp) - v(outn)
echo "tm_c_plus = $&out"
alterparam polarity=-1
reset
op
let out = v(outp) - v(outn)
echo "tm_c_minus = $&out"
.endc
.end
