* harmonic-rejection demodulator channel, one resolver winding

.include wires/hrd_bias.spice
.include wires/hrd_tia.spice
.include wires/hrd_seq.spice

* analog part with the loop-break nets brought out
* sense*: servo sense gates, osum*: ota input gates, cmo/cmi: cmfb output and control
.subckt hrd_analog vdd vss inp inn outp outn vcm iref lo0 lo1 lo2 lob0 lob1 lob2 chop chopb
+ sump sumn sensep sensen osump osumn cmo cmi
xcore vdd vss inp inn ibgm lo0 lo1 lo2 lob0 lob1 lob2 sump sumn hrd_core
xbias vdd vss iref ibgm ibtia sump sumn sensep sensen chop chopb hrd_bias
xtia vdd vss osump osumn sump sumn outp outn vcm ibtia cmo cmi hrd_tia
xdecap vdd vss hrd_decap

xwbias vss iref ibgm ibtia sump sumn wires_hrd_bias
xwtia vss sump sumn outp outn vcm ibtia wires_hrd_tia
.ends hrd_analog

.subckt hrd_channel vdd vss inp inn outp outn vcm iref clk rst_n test_en test_sel0 test_sel1
* the analog part comes first, so that a mismatch seed draws the same devices in either form
* of the sequencer
xana vdd vss inp inn outp outn vcm iref lo0 lo1 lo2 lob0 lob1 lob2 chop chopb
+ sump sumn sump sumn sump sumn cm cm hrd_analog
xseq vdd vss clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 chop chopb hrd_seq
xwseq vss clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 chop chopb wires_hrd_seq
.ends hrd_channel
