model_core: per-path transconductance of the core, each path alone in test mode

* bias current and summing-node level from the summing-stage deck of the same corner
.param ibgm=4.9571u vsum=0.29535
.param sel=0 step=0

vsupply vdd 0 {vdd}
ibias ibgm 0 {ibgm}

* the selected quad passes straight, the other two conduct both ways
vlo0 lo0 0 {vdd}
vlo1 lo1 0 {vdd}
vlo2 lo2 0 {vdd}
vlob0 lob0 0 {sel == 0 ? 0 : vdd}
vlob1 lob1 0 {sel == 1 ? 0 : vdd}
vlob2 lob2 0 {sel == 2 ? 0 : vdd}

vinp inp 0 {0.4 + 0.5 * step}
vinn inn 0 {0.4 - 0.5 * step}
vsump sump 0 {vsum}
vsumn sumn 0 {vsum}

xcore vdd 0 inp inn ibgm lo0 lo1 lo2 lob0 lob1 lob2 sump sumn hrd_core

* current pushed into sump less that into sumn, over a +-10 mV differential input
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
  let gm = ($high - (i(vsump) - i(vsumn))) / 0.02
  set gm$path = "$&gm"
end
echo "gm_a = $gm0"
echo "gm_b = $gm1"
echo "gm_c = $gm2"
.endc
.end
