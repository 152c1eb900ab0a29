core_dc: middle-to-outer weight ratio of the core in test mode

vsupply vdd 0 {vdd}
ibias ibgm 0 5u

* test mode: the selected quad passes straight, the other two conduct both ways
.param sel=0 step=0
vlo0 lo0 0 {vdd}
vlo1 lo1 0 {vdd}
vlo2 lo2 0 {vdd}
vlob0 lob0 0 {sel == 0 ? 0 : vdd}
vlob1 lob1 0 {sel == 1 ? 0 : vdd}
vlob2 lob2 0 {sel == 2 ? 0 : vdd}

* 0.4 V common mode, +-10 mV differential
vinp inp 0 {0.4 + 0.5 * step}
vinn inn 0 {0.4 - 0.5 * step}

* summing nodes held where the channel's servo keeps them
vsump sump 0 0.3
vsumn sumn 0 0.3

xcore vdd 0 inp inn ibgm lo0 lo1 lo2 lob0 lob1 lob2 sump sumn hrd_core

.control
set num_threads=1
foreach path 0 1 2
  alterparam sel = $path
  alterparam step = 0.01
  reset
  op
  let delta = i(vsump) - i(vsumn)
  set high = "$&delta"
  alterparam step = -0.01
  reset
  op
  let gm = 1e6 * ($high - (i(vsump) - i(vsumn))) / 0.02
  set gm$path = "$&gm"
end
echo "gm_a_us = $gm0"
echo "gm_b_us = $gm1"
echo "gm_c_us = $gm2"
let ratio_a = $gm1 / $gm0
let ratio_c = $gm1 / $gm2
echo "ratio = $&ratio_a"
echo "ratio = $&ratio_c"
.endc
.end
