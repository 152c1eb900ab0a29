loops: loop gains of the differential, common-mode and servo loops by double injection, in reset

.include stimulus.spice

* the channel as its analog part and sequencer, with each loop broken at a gate
xseq vdd 0 clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 chop chopb hrd_seq
xwseq 0 clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 chop chopb wires_hrd_seq
xana vdd 0 inp inn outp outn vcm iref lo0 lo1 lo2 lob0 lob1 lob2 chop chopb
+ sump sumn sensep sensen osump osumn cmo cmi hrd_analog

* every break has a 0 V source from the driving side to the gates and a current source into the
* gates, which take turns in two .ac runs, so that the loop gain keeps the loading of both sides
* differential loop at the ota input gates
vdmp osump sump dc 0 ac 0
vdmn osumn sumn dc 0 ac 0
idmp 0 osump dc 0 ac 0
idmn 0 osumn dc 0 ac 0
* common-mode feedback between its amplifier and the controlled gates
vcmb cmi cmo dc 0 ac 0
icmb 0 cmi dc 0 ac 0
* summing-node servo at its sense gates
vsvp sensep sump dc 0 ac 0
vsvn sensen sumn dc 0 ac 0
isvp 0 sensep dc 0 ac 0
isvn 0 sensen dc 0 ac 0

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

* differential loop
alter vdmp acmag = 0.5
alter vdmn acmag = 0.5
alter vdmn acphase = 180
ac dec 20 1 1g
let drive = v(sump) - v(sumn)
let gate = v(osump) - v(osumn)
let va_re = real(drive)
let va_im = imag(drive)
let vb_re = real(gate)
let vb_im = imag(gate)
wrdata loops_dm_v.dat va_re va_im vb_re vb_im

alter vdmp acmag = 0
alter vdmn acmag = 0
alter idmp acmag = 0.5
alter idmn acmag = 0.5
alter idmn acphase = 180
ac dec 20 1 1g
let into = -(i(vdmp) - i(vdmn))
let ia_re = real(into)
let ia_im = imag(into)
let ii_re = 0*ia_re + 1
let ii_im = 0*ia_re
wrdata loops_dm_i.dat ia_re ia_im ii_re ii_im

* common-mode feedback loop
alter idmp acmag = 0
alter idmn acmag = 0
alter vcmb acmag = 1
ac dec 20 1 1g
let va_re = real(v(cmo))
let va_im = imag(v(cmo))
let vb_re = real(v(cmi))
let vb_im = imag(v(cmi))
wrdata loops_cm_v.dat va_re va_im vb_re vb_im

alter vcmb acmag = 0
alter icmb acmag = 1
ac dec 20 1 1g
let into = -i(vcmb)
let ia_re = real(into)
let ia_im = imag(into)
let ii_re = 0*ia_re + 1
let ii_im = 0*ia_re
wrdata loops_cm_i.dat ia_re ia_im ii_re ii_im

* summing-node servo, common mode at both sense gates
alter icmb acmag = 0
alter vsvp acmag = 1
alter vsvn acmag = 1
ac dec 20 1 1g
let drive = (v(sump) + v(sumn))/2
let gate = (v(sensep) + v(sensen))/2
let va_re = real(drive)
let va_im = imag(drive)
let vb_re = real(gate)
let vb_im = imag(gate)
wrdata loops_servo_v.dat va_re va_im vb_re vb_im

alter vsvp acmag = 0
alter vsvn acmag = 0
alter isvp acmag = 1
alter isvn acmag = 1
ac dec 20 1 1g
let into = -(i(vsvp) + i(vsvn))
let ia_re = real(into)
let ia_im = imag(into)
let ii_re = 0*ia_re + 2
let ii_im = 0*ia_re
wrdata loops_servo_i.dat ia_re ia_im ii_re ii_im

* differential and common-mode loops again with the outputs unloaded, the least load that the
* datasheet allows, where both crossovers are highest
alter isvp acmag = 0
alter isvn acmag = 0
alter cloadp capacitance = 0
alter cloadn capacitance = 0

alter vdmp acmag = 0.5
alter vdmn acmag = 0.5
alter vdmn acphase = 180
ac dec 20 1 1g
let drive = v(sump) - v(sumn)
let gate = v(osump) - v(osumn)
let va_re = real(drive)
let va_im = imag(drive)
let vb_re = real(gate)
let vb_im = imag(gate)
wrdata loops_dm_unloaded_v.dat va_re va_im vb_re vb_im

alter vdmp acmag = 0
alter vdmn acmag = 0
alter idmp acmag = 0.5
alter idmn acmag = 0.5
alter idmn acphase = 180
ac dec 20 1 1g
let into = -(i(vdmp) - i(vdmn))
let ia_re = real(into)
let ia_im = imag(into)
let ii_re = 0*ia_re + 1
let ii_im = 0*ia_re
wrdata loops_dm_unloaded_i.dat ia_re ia_im ii_re ii_im

alter idmp acmag = 0
alter idmn acmag = 0
alter vcmb acmag = 1
ac dec 20 1 1g
let va_re = real(v(cmo))
let va_im = imag(v(cmo))
let vb_re = real(v(cmi))
let vb_im = imag(v(cmi))
wrdata loops_cm_unloaded_v.dat va_re va_im vb_re vb_im

alter vcmb acmag = 0
alter icmb acmag = 1
ac dec 20 1 1g
let into = -i(vcmb)
let ia_re = real(into)
let ia_im = imag(into)
let ii_re = 0*ia_re + 1
let ii_im = 0*ia_re
wrdata loops_cm_unloaded_i.dat ia_re ia_im ii_re ii_im
.endc
.end
