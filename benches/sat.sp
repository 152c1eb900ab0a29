sat: drain-source margin of the saturated analog devices at both output extremes

.include stimulus.spice

* the channel as in hrd_channel, with its analog part under a short instance name because
* show prints only the first 21 characters of a device name
xseq vdd 0 clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 hrd_seq
xwseq 0 clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 wires_hrd_seq
xa vdd 0 inp inn outp outn vcm iref lo0 lo1 lo2 lob0 lob1 lob2
+ sump sumn sump sumn sump sumn cm cm hrd_analog

* reset held, so the sequencer's own drivers hold lo low and lob high and every quad crosses
vsup vdd_s 0 {vdd}
vrst rst_s 0 0
vten ten_s 0 0
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0
* +0.2 V differential at 0.4 V common mode, then -0.2 V
vinp inp_s 0 0.5
vinn inn_s 0 0.3

.control
set num_threads=1
op
show m : vds vdsat > sat_plus.txt
let out = v(outp) - v(outn)
echo "out_plus = $&out"
echo "vsum_plus = $&v(sump)"

alter vinp dc = 0.3
alter vinn dc = 0.5
op
show m : vds vdsat > sat_minus.txt
let out = v(outp) - v(outn)
echo "out_minus = $&out"
echo "vsum_minus = $&v(sump)"
.endc
.end
