model_pair_core: per-path transconductance of both cores of the drawn pair, each path alone

* bias current and summing-node level from the summing-stage deck of the same corner
.param ibgm=4.9571u vsum=0.29535
.param sel=0 step=0

vsupply vdd 0 {vdd}
isinbias sin_ibgm 0 {ibgm}
icosbias cos_ibgm 0 {ibgm}

* the selected quad of each core passes straight, the other two conduct both ways
vlo0 lo0 0 {vdd}
vlo1 lo1 0 {vdd}
vlo2 lo2 0 {vdd}
vlob0 lob0 0 {sel == 0 ? 0 : vdd}
vlob1 lob1 0 {sel == 1 ? 0 : vdd}
vlob2 lob2 0 {sel == 2 ? 0 : vdd}

vinp inp 0 {0.4 + 0.5 * step}
vinn inn 0 {0.4 - 0.5 * step}
vsinsump sin_sump 0 {vsum}
vsinsumn sin_sumn 0 {vsum}
vcossump cos_sump 0 {vsum}
vcossumn cos_sumn 0 {vsum}

xcores vdd 0 inp inn sin_ibgm lo0 lo1 lo2 lob0 lob1 lob2 sin_sump sin_sumn
+ inp inn cos_ibgm lo0 lo1 lo2 lob0 lob1 lob2 cos_sump cos_sumn hrd_pair_core

.control
set num_threads=1
foreach path 0 1 2
  alterparam sel = $path
  alterparam step = 0.01
  reset
  op
  let sin_delta = i(vsinsump) - i(vsinsumn)
  let cos_delta = i(vcossump) - i(vcossumn)
  set sin_high = "$&sin_delta"
  set cos_high = "$&cos_delta"
  alterparam step = -0.01
  reset
  op
  let sin_gm = ($sin_high - (i(vsinsump) - i(vsinsumn))) / 0.02
  let cos_gm = ($cos_high - (i(vcossump) - i(vcossumn))) / 0.02
  set sin_gm$path = "$&sin_gm"
  set cos_gm$path = "$&cos_gm"
end
echo "sin_gm_a = $sin_gm0"
echo "sin_gm_b = $sin_gm1"
echo "sin_gm_c = $sin_gm2"
echo "cos_gm_a = $cos_gm0"
echo "cos_gm_b = $cos_gm1"
echo "cos_gm_c = $cos_gm2"
.endc
.end
