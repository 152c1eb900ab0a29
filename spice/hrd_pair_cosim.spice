* quadrature pair with the sequencer's logic co-simulated

.include ../build/seq/hrd_seq_pair_cosim.spice

* as in hrd_channel_cosim.spice, xtrtol keeps the truncation control of the transistor benches
.options xtrtol=7

* one logic block drives both channels' kit buffers
.model hrd_seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq/hrd_seq_cosim.vvp"] delay=0.5n)

.subckt hrd_pair_cosim vdd vss sinp sinn cosp cosn sin_outp sin_outn cos_outp cos_outn vcm iref
+ clk rst_n test_en test_sel0 test_sel1
xana vdd vss sinp sinn cosp cosn sin_outp sin_outn cos_outp cos_outn vcm iref
+ sin_lo0 sin_lo1 sin_lo2 sin_lob0 sin_lob1 sin_lob2 sin_chop sin_chopb
+ cos_lo0 cos_lo1 cos_lo2 cos_lob0 cos_lob1 cos_lob2 cos_chop cos_chopb hrd_pair_analog
xseq vdd vss clk rst_n test_en test_sel0 test_sel1
+ sin_lo0 sin_lo1 sin_lo2 sin_lob0 sin_lob1 sin_lob2 sin_chop sin_chopb
+ cos_lo0 cos_lo1 cos_lo2 cos_lob0 cos_lob1 cos_lob2 cos_chop cos_chopb hrd_seq_pair_cosim
xwseq vss clk rst_n test_en test_sel0 test_sel1
+ sin_lo0 sin_lo1 sin_lo2 sin_lob0 sin_lob1 sin_lob2 sin_chop sin_chopb
+ cos_lo0 cos_lo1 cos_lo2 cos_lob0 cos_lob1 cos_lob2 cos_chop cos_chopb wires_hrd_seq_pair
.ends hrd_pair_cosim
