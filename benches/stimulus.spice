* shared bench circuit around hrd_channel

.include ../spice/hrd_channel.spice

.param tclk=12.5u trel=50u tlo1=68.75u fcar=10k

* supply bond: 1 ohm and 1 nH onto the die
rsup vdd_s vdd_m 1
lsup vdd_m vdd 1n

* clock and reset through 1 kohm with 5 ns edges
* rising clock edges at tclk/2 + k tclk, so lo1 first rises at tlo1 after a release at trel
* the edges carry a point every 0.5 ns and 2 ns of points after them, because the
* step control otherwise lets a flip-flop switch inside one step and miscount
vclk clk_s 0 pwl(
+ 0n 0 6247.5n 0 6248n {0.1*vdd} 6248.5n {0.2*vdd} 6249n {0.3*vdd} 6249.5n {0.4*vdd}
+ 6250n {0.5*vdd} 6250.5n {0.6*vdd} 6251n {0.7*vdd} 6251.5n {0.8*vdd} 6252n {0.9*vdd} 6252.5n {vdd}
+ 6253n {vdd} 6253.5n {vdd} 6254n {vdd} 6254.5n {vdd} 12492.5n {vdd} 12493n {0.9*vdd}
+ 12493.5n {0.8*vdd} 12494n {0.7*vdd} 12494.5n {0.6*vdd} 12495n {0.5*vdd} 12495.5n {0.4*vdd} 12496n {0.3*vdd}
+ 12496.5n {0.2*vdd} 12497n {0.1*vdd} 12497.5n 0 12498n 0 12498.5n 0 12499n 0
+ 12499.5n 0 12500n 0) r=0
rclk clk_s clk 1k
rrst rst_s rst_n 1k
rten ten_s test_en 1k
rsel0 sel0_s test_sel0 1k
rsel1 sel1_s test_sel1 1k

* resolver winding, one model a leg
.subckt resolver_leg src pin
rs src mid 100
ls mid pin 1.5m
rloss mid pin 4.7k
cw pin 0 100p
.ends resolver_leg
xlegp inp_s inp resolver_leg
xlegn inn_s inn resolver_leg

* references from the system
iiref 0 iref 10u
riref iref 0 10meg
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 10k

* adc input load
cloadp outp 0 5p
cloadn outn 0 5p
