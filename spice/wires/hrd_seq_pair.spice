* estimated wiring of the pair sequencer's pins, each channel's lo lines to its own core included

.subckt wires_hrd_seq_pair vss clk rst_n test_en test_sel0 test_sel1
+ sin_lo0 sin_lo1 sin_lo2 sin_lob0 sin_lob1 sin_lob2 sin_chop sin_chopb
+ cos_lo0 cos_lo1 cos_lo2 cos_lob0 cos_lob1 cos_lob2 cos_chop cos_chopb
cclk clk vss 10f
crst rst_n vss 10f
cten test_en vss 10f
csel0 test_sel0 vss 10f
csel1 test_sel1 vss 10f

* sin channel
csin_lo0 sin_lo0 vss 30f
csin_lo1 sin_lo1 vss 30f
csin_lo2 sin_lo2 vss 30f
csin_lob0 sin_lob0 vss 30f
csin_lob1 sin_lob1 vss 30f
csin_lob2 sin_lob2 vss 30f
csin_chop sin_chop vss 30f
csin_chopb sin_chopb vss 30f

* cos channel
ccos_lo0 cos_lo0 vss 30f
ccos_lo1 cos_lo1 vss 30f
ccos_lo2 cos_lo2 vss 30f
ccos_lob0 cos_lob0 vss 30f
ccos_lob1 cos_lob1 vss 30f
ccos_lob2 cos_lob2 vss 30f
ccos_chop cos_chop vss 30f
ccos_chopb cos_chopb vss 30f
.ends wires_hrd_seq_pair
