* shared bench circuit around hrd_channel

.include ../spice/hrd_channel.spice

.param tclk=12.5u trel=50u tlo1=68.75u fcar=10k

* supply bond: 1 ohm and 1 nH onto the die
rsup vdd_s vdd_m 1
lsup vdd_m vdd 1n

* clock and reset through 1 kohm with 5 ns edges
* rising clock edges at tclk/2 + k tclk, so lo1 first rises at tlo1 after a release at trel
vclk clk_s 0 pulse(0 {vdd} 6247.5n 5n 5n 6240n {tclk})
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
