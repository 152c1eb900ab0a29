model_tia: transimpedance, pole, common mode and offset of the summing stage, quads frozen

.include stimulus.spice

* the analog part in the counter's reset state, every quad straight through its lob switches;
* a 0 V source carries the core's bias current, which the core deck then copies
xcore vdd 0 inp inn ibgm_core lo0 lo1 lo2 lob0 lob1 lob2 sump sumn hrd_core
vibgm ibgm_core ibgm 0
xbias vdd 0 iref ibgm ibtia sump sumn sump sumn chop chopb hrd_bias
xtia vdd 0 sump sumn sump sumn outp outn vcm ibtia cm cm hrd_tia
xdecap vdd 0 hrd_decap
xwbias 0 iref ibgm ibtia sump sumn wires_hrd_bias
xwtia 0 sump sumn outp outn vcm ibtia wires_hrd_tia
vlo0 lo0 0 0
vlo1 lo1 0 0
vlo2 lo2 0 0
vlob0 lob0 0 {vdd}
vlob1 lob1 0 {vdd}
vlob2 lob2 0 {vdd}
.param chopped=0
vchop chop 0 {vdd*chopped}
vchopb chopb 0 {vdd*(1-chopped)}

vsup vdd_s 0 {vdd}
vrst rst_s 0 0
vten ten_s 0 0
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0
vinp inp_s 0 0.4
vinn inn_s 0 0.4

* a unit differential current pushed into the summing nodes
iinp 0 sump dc 0 ac 0.5
iinn 0 sumn dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the channel's mean offset, with the sinks on each summing node for half the time
op
let vos_straight = v(outp) - v(outn)
set straight = "$&vos_straight"
alterparam chopped=1
reset
op
let vos = ($straight + v(outp) - v(outn)) / 2
let vocm = (v(outp) + v(outn)) / 2
let vsum = (v(sump) + v(sumn)) / 2
echo "vos = $&vos"
echo "vocm = $&vocm"
echo "vsum = $&vsum"
let ibgm = i(vibgm)
echo "ibgm = $&ibgm"
ac dec 40 1 10meg
let zt = v(outp) - v(outn)
wrdata model_tia.dat real(zt) imag(zt)
.endc
.end
