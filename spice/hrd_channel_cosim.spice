* harmonic-rejection demodulator channel with the sequencer's logic co-simulated

* hrd_analog and the sequencer's wires come from hrd_channel.spice, which every bench includes
.include ../build/seq/hrd_seq_cosim.spice

* ngspice cuts trtol from 7 to 1 wherever an XSPICE device is present, which nearly doubled the
* run time of the gain bench. xtrtol keeps the truncation control of the transistor-level benches.
.options xtrtol=7

* the logic between the sequencer's kit buffers, compiled by make into build/seq
* its outputs follow the buffered clock by 0.5 ns, about a flip-flop and a gate at tt
.model hrd_seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq/hrd_seq_cosim.vvp"] delay=0.5n)

.subckt hrd_channel_cosim vdd vss inp inn outp outn vcm iref clk rst_n test_en test_sel0 test_sel1
xana vdd vss inp inn outp outn vcm iref lo0 lo1 lo2 lob0 lob1 lob2 chop chopb
+ sump sumn sump sumn sump sumn cm cm hrd_analog
xseq vdd vss clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 chop chopb hrd_seq_cosim
xwseq vss clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 chop chopb wires_hrd_seq
.ends hrd_channel_cosim
