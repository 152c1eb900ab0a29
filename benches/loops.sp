loops: loop gains of the differential, common-mode and servo loops, in reset

.include stimulus.spice

* the channel as its analog part and sequencer, with each loop broken at a gate
xseq vdd 0 clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 hrd_seq
xwseq 0 clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 wires_hrd_seq
xana vdd 0 inp inn outp outn vcm iref lo0 lo1 lo2 lob0 lob1 lob2
+ sump sumn sensep sensen osump osumn cmo cmi hrd_analog

* differential loop at the ota input gates
vdmp osump sump dc 0 ac 0.5
vdmn osumn sumn dc 0 ac 0.5 180
* common-mode feedback between its amplifier and the controlled gates
vcmb cmi cmo dc 0 ac 0
* summing-node servo at its sense gates
vsvp sensep sump dc 0 ac 0
vsvn sensen sumn dc 0 ac 0

vsup vdd_s 0 {vdd}
vrst rst_s 0 0
vten ten_s 0 0
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0
vinp inp_s 0 0.4
vinn inn_s 0 0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
let inj_re = real(v(osump) - v(osumn))
let inj_im = imag(v(osump) - v(osumn))
let ret_re = real(v(sump) - v(sumn))
let ret_im = imag(v(sump) - v(sumn))
wrdata loops_dm.dat inj_re inj_im ret_re ret_im

alter vdmp acmag = 0
alter vdmn acmag = 0
alter vcmb acmag = 1
ac dec 20 1 1g
let inj_re = real(v(cmi))
let inj_im = imag(v(cmi))
let ret_re = real(v(cmo))
let ret_im = imag(v(cmo))
wrdata loops_cm.dat inj_re inj_im ret_re ret_im

alter vcmb acmag = 0
alter vsvp acmag = 1
alter vsvn acmag = 1
ac dec 20 1 1g
let inj_re = real(v(sensep) + v(sensen))/2
let inj_im = imag(v(sensep) + v(sensen))/2
let ret_re = real(v(sump) + v(sumn))/2
let ret_im = imag(v(sump) + v(sumn))/2
wrdata loops_servo.dat inj_re inj_im ret_re ret_im
.endc
.end
