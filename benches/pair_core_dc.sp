pair_core_dc: sin over cos transconductance of the drawn pair, every quad straight

vsupply vdd 0 {vdd}
isin sin_ibgm 0 5u
icos cos_ibgm 0 5u

* every quad passes straight
vlo lo 0 {vdd}
vlob lob 0 0

* 0.4 V common mode, +-10 mV differential, into both channels
.param step=0
vinp inp 0 {0.4 + 0.5 * step}
vinn inn 0 {0.4 - 0.5 * step}

* summing nodes held where the channel's servo keeps them
vsin_sump sin_sump 0 0.3
vsin_sumn sin_sumn 0 0.3
vcos_sump cos_sump 0 0.3
vcos_sumn cos_sumn 0 0.3

xpair vdd 0
+ inp inn sin_ibgm lo lo lo lob lob lob sin_sump sin_sumn
+ inp inn cos_ibgm lo lo lo lob lob lob cos_sump cos_sumn
+ hrd_pair_core

* the operating point is solved far below the default tolerances, because at reltol=1e-3 two
* identical cores came out 0.03 to 0.07 % apart, as large as the row's window; klu for the
* extraction's thousands of wire resistors
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 klu

.control
set num_threads=1
alterparam step = 0.01
reset
op
let sin_high = i(vsin_sump) - i(vsin_sumn)
let cos_high = i(vcos_sump) - i(vcos_sumn)
set sin_high = "$&sin_high"
set cos_high = "$&cos_high"
alterparam step = -0.01
reset
op
let gm_sin = 1e6 * ($sin_high - (i(vsin_sump) - i(vsin_sumn))) / 0.02
let gm_cos = 1e6 * ($cos_high - (i(vcos_sump) - i(vcos_sumn))) / 0.02
let ratio = gm_sin / gm_cos
echo "gm_sin_us = $&gm_sin"
echo "gm_cos_us = $&gm_cos"
echo "ratio = $&ratio"
.endc
.end
