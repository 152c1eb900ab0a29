* estimated wiring of the sequencer's pins, lo lines to the core included

.subckt wires_hrd_seq vss clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 chop chopb
cclk clk vss 10f
crst rst_n vss 10f
cten test_en vss 10f
csel0 test_sel0 vss 10f
csel1 test_sel1 vss 10f
clo0 lo0 vss 30f
clo1 lo1 vss 30f
clo2 lo2 vss 30f
clob0 lob0 vss 30f
clob1 lob1 vss 30f
clob2 lob2 vss 30f
cchop chop vss 30f
cchopb chopb vss 30f
.ends wires_hrd_seq
