* quadrature pair: sin and cos channels on one sequencer

* the blocks' estimated wires come from hrd_channel.spice, which every bench includes;
* the pair's sequencer has its own
.include wires/hrd_seq_pair.spice

* one channel's analog part less its core, which the pair cell holds
.subckt hrd_side vdd vss outp outn vcm iref ibgm chop chopb sump sumn
xbias vdd vss iref ibgm ibtia sump sumn sump sumn chop chopb hrd_bias
xtia vdd vss sump sumn sump sumn outp outn vcm ibtia cm cm hrd_tia
xdecap vdd vss hrd_decap
xwbias vss iref ibgm ibtia sump sumn wires_hrd_bias
xwtia vss sump sumn outp outn vcm ibtia wires_hrd_tia
.ends hrd_side

.subckt hrd_pair_analog vdd vss sinp sinn cosp cosn sin_outp sin_outn cos_outp cos_outn vcm iref
+ sin_lo0 sin_lo1 sin_lo2 sin_lob0 sin_lob1 sin_lob2 sin_chop sin_chopb
+ cos_lo0 cos_lo1 cos_lo2 cos_lob0 cos_lob1 cos_lob2 cos_chop cos_chopb
xcores vdd vss sinp sinn sin_ibgm sin_lo0 sin_lo1 sin_lo2 sin_lob0 sin_lob1 sin_lob2 sin_sump sin_sumn
+ cosp cosn cos_ibgm cos_lo0 cos_lo1 cos_lo2 cos_lob0 cos_lob1 cos_lob2 cos_sump cos_sumn hrd_pair_core
xiref vdd vss iref sin_iref cos_iref hrd_iref
xsin vdd vss sin_outp sin_outn vcm sin_iref sin_ibgm sin_chop sin_chopb sin_sump sin_sumn hrd_side
xcos vdd vss cos_outp cos_outn vcm cos_iref cos_ibgm cos_chop cos_chopb cos_sump cos_sumn hrd_side
ciref iref vss 20f
.ends hrd_pair_analog

.subckt hrd_pair vdd vss sinp sinn cosp cosn sin_outp sin_outn cos_outp cos_outn vcm iref
+ clk rst_n test_en test_sel0 test_sel1
* the analog part comes first, so that a mismatch seed draws the same devices in either form
* of the sequencer
xana vdd vss sinp sinn cosp cosn sin_outp sin_outn cos_outp cos_outn vcm iref
+ sin_lo0 sin_lo1 sin_lo2 sin_lob0 sin_lob1 sin_lob2 sin_chop sin_chopb
+ cos_lo0 cos_lo1 cos_lo2 cos_lob0 cos_lob1 cos_lob2 cos_chop cos_chopb hrd_pair_analog
xseq vdd vss clk rst_n test_en test_sel0 test_sel1
+ sin_lo0 sin_lo1 sin_lo2 sin_lob0 sin_lob1 sin_lob2 sin_chop sin_chopb
+ cos_lo0 cos_lo1 cos_lo2 cos_lob0 cos_lob1 cos_lob2 cos_chop cos_chopb hrd_seq_pair
xwseq vss clk rst_n test_en test_sel0 test_sel1
+ sin_lo0 sin_lo1 sin_lo2 sin_lob0 sin_lob1 sin_lob2 sin_chop sin_chopb
+ cos_lo0 cos_lo1 cos_lo2 cos_lob0 cos_lob1 cos_lob2 cos_chop cos_chopb wires_hrd_seq_pair
.ends hrd_pair
