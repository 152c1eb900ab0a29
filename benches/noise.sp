noise: input noise estimate at 1 kHz from the eight switch states, each frozen

.include stimulus.spice

* ngspice has no periodic noise analysis, so each state of the counter is held by dc lo levels
xana vdd 0 inp inn outp outn vcm iref lo0 lo1 lo2 lob0 lob1 lob2 chop chopb
+ sump sumn sump sumn sump sumn cm cm hrd_analog
.param s0=0 s1=0 s2=0
vlo0 lo0 0 {vdd*s0}
vlo1 lo1 0 {vdd*s1}
vlo2 lo2 0 {vdd*s2}
vlob0 lob0 0 {vdd*(1-s0)}
vlob1 lob1 0 {vdd*(1-s1)}
vlob2 lob2 0 {vdd*(1-s2)}
* the sink commutator follows lo1
vchop chop 0 {vdd*s1}
vchopb chopb 0 {vdd*(1-s1)}

vsup vdd_s 0 {vdd}
vrst rst_s 0 0
vten ten_s 0 0
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0
vin inp_s inn_s dc 0 ac 1
vinn inn_s 0 0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* states in carrier order from the rise of lo1: (lo0 lo1 lo2)
let st0 = vector(8)
let st1 = vector(8)
let st2 = vector(8)
compose st0 values 1 1 1 0 0 0 0 1
compose st1 values 1 1 1 1 0 0 0 0
compose st2 values 0 1 1 1 1 0 0 0
let k = 0
while k < 8
  let a = st0[k]
  let b = st1[k]
  let c = st2[k]
  alterparam s0 = $&a
  alterparam s1 = $&b
  alterparam s2 = $&c
  reset
  set tag = "$&k"
  * every device's share at the carrier's harmonics to the 15th, and at 1 kHz; each noise run
  * leaves its integrated plot current, so the spectral plot before it is written
  noise v(outp,outn) vin lin 15 10k 150k 1
  setplot previous
  wrdata noise_hf$tag all
  setplot const
  noise v(outp,outn) vin lin 2 1k 2k 1
  setplot previous
  wrdata noise_lf$tag all
  let density = onoise_spectrum[0]
  echo "onoise$tag = $&density"
  setplot const
  ac lin 1 1k 1k
  let gain = real(v(outp) - v(outn))
  echo "gain$tag = $&gain"
  setplot const
  let k = k + 1
end
.endc
.end
