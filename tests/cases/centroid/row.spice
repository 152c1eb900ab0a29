* the synthetic row, as signoff's extracted netlist would give it
.subckt hrd_core vdd vss inp inn ibgm lo0 lo1 lo2 lob0 lob1 lob2 sump sumn
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X2 a_110_20# inp a_210_n10# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X3 a_210_n10# inp a_110_20# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X4 a_140_20# inn a_240_n10# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X5 a_240_n10# inn a_140_20# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X6 a_150_20# inp a_250_n10# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X7 a_250_n10# inp a_150_20# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X8 a_130_20# inp a_230_n10# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X9 a_230_n10# inp a_130_20# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X10 a_120_20# inn a_220_n10# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X11 a_220_n10# inn a_120_20# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X12 a_160_20# inn a_260_n10# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X13 a_260_n10# inn a_160_20# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X14 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X15 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X16 vdd ibgm a_110_20# vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
X17 a_220_n10# lo0 sump vss sky130_fd_pr__nfet_01v8 w=40 l=0.25
X18 a_210_n10# lob0 sump vss sky130_fd_pr__nfet_01v8 w=40 l=0.25
X19 a_240_n10# lo1 sump vss sky130_fd_pr__nfet_01v8 w=40 l=0.25
X20 a_230_n10# lob1 sump vss sky130_fd_pr__nfet_01v8 w=40 l=0.25
X21 a_260_n10# lo2 sumn vss sky130_fd_pr__nfet_01v8 w=40 l=0.25
X22 a_250_n10# lob2 sumn vss sky130_fd_pr__nfet_01v8 w=40 l=0.25
X23 vdd vdd vdd sky130_fd_pr__res_high_po_0p69 l=109.72
X24 a_110_20# a_6200_9750# vdd sky130_fd_pr__res_high_po_0p69 l=109.72
X25 a_130_20# a_140_20# vdd sky130_fd_pr__res_high_po_0p69 l=109.72
X26 a_150_20# a_160_20# vdd sky130_fd_pr__res_high_po_0p69 l=109.72
X27 a_6200_9750# a_120_20# vdd sky130_fd_pr__res_high_po_0p69 l=109.72
X28 vdd vdd vdd sky130_fd_pr__res_high_po_0p69 l=109.72
C0 inp vdd 1.5f
.ends hrd_core
