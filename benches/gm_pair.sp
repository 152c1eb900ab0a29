outer transconductor pair against its degeneration limit

vsupply vdd 0 {vdd}
ibias ibgm 0 5u

vcm cm 0 0.4
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
xgm vdd inp inn ibgm ia_p ia_n ib_p ib_n ic_p ic_n hrd_gm

* drains held at the summing-node level
vap ia_p 0 0.3
van ia_n 0 0.3
vbp ib_p 0 0.3
vbn ib_n 0 0.3
vcp ic_p 0 0.3
vcn ic_n 0 0.3

* unit resistor at the string's bias
* its size must stay equal to Ru in hrd_gm, because the limit below is taken from it
vrtop rtop 0 1.25
vrbottom rbottom 0 1.15
xru rtop rbottom vdd sky130_fd_pr__res_high_po W=1.41 L=225.45 mult=1 m=1

.control
set num_threads=1
dc vdiff -0.01 0.01 0.01
let idiff = i(vap) - i(van)
let gm = (idiff[2] - idiff[0]) / 0.02
let ru = 0.1 / i(vrbottom)[1]
* slope factor held at its nominal 1.35 so that a shift in n shows in the ratio
let ratio = gm / (2 / (1.35 * 7 * ru))
echo "gm_ratio = $&ratio"
.endc
.end
