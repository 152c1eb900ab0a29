psrr: one run of one sample, quiet or with 50 mV at 100 kHz on the supply

.include stimulus.spice
.include ../spice/hrd_channel_cosim.spice

xdut vdd 0 inp inn outp outn vcm iref clk rst_n test_en test_sel0 test_sel1 hrd_channel_cosim

* benches/psrr_pair.py runs this deck twice for each sample, as ripple=0 and ripple=0.05 in two
* ngspice processes, because Icarus cannot start a second simulation in the process of the first
.param ripple=0
vsup vdd_s 0 sin({vdd} {ripple} 100k)
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
vten ten_s 0 0
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0
vinp inp_s 0 0.4
vinn inn_s 0 0.4

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.1u 0.26875m 0 0.1u
wrdata psrr.dat v(outp) v(outn)
.endc
.end
