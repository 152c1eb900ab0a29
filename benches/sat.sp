sat: drain-source margin of the saturated analog devices at both output extremes

.include stimulus.spice

* the channel as in hrd_channel, with its analog part under a short instance name because
* show prints only the first 21 characters of a device name
xseq vdd 0 clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 chop chopb hrd_seq
xwseq 0 clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2 lob0 lob1 lob2 chop chopb wires_hrd_seq
xa vdd 0 inp inn outp outn vcm iref lo0 lo1 lo2 lob0 lob1 lob2 chop chopb
+ sump sumn sump sumn sump sumn cm cm hrd_analog

* reset held, so the sequencer's own drivers hold lo low and lob high and every quad crosses
vsup vdd_s 0 {vdd}
vrst rst_s 0 0
vten ten_s 0 0
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0
vinp inp_s 0 0.4
vinn inn_s 0 0.4

* each sign's input is scaled until the outputs reach the ends of the output range, 0.55 and
* 1.25 V (0.7 V differential), past the peaks of a full-scale input that rows out_high and
* out_low bound; a small step gives the frozen gain and two corrections take up compression

.control
set num_threads=1
foreach sign 1 -1
  if $sign > 0
    set case = plus
  else
    set case = minus
  end
  let start = 0.05 * $sign
  let aim = 0.7 * $sign
  set vin = $&start
  set target = $&aim
  foreach step 1 2 3
    setplot const
    let vp = 0.4 + $vin/2
    let vn = 0.4 - $vin/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    op
    let out = v(outp) - v(outn)
    let next = $vin * $target / out
    set used = $vin
    set vin = $&next
  end
  show m : vds vdsat vgs > sat_{$case}.txt
  echo "out_{$case} = $&out"
  echo "outp_{$case} = $&v(outp)"
  echo "outn_{$case} = $&v(outn)"
  echo "vin_{$case} = $used"
end
.endc
.end
