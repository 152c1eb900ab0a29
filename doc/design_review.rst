Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked from the requirements and the plan alone. They worked the cases below by hand; nothing was simulated for the review itself. A second reading of the plan added cases S1 to S3, and a reading of the first cut added R11 to R14. The crossed corners (X1 to X8) and the saturation figure (Q1) were worked by simulation after the first cut. Once the specification stood, a reading of the landed design and its sign-off run added R15 to R21, and a review of the plan's work beyond the specification added R22 to R25. A review of the landed angle-grade channel added R35, which the quadrature pair answers. Each row names the fix that the design carries and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the wells at vdd each degenerated pair tends to 2/(n Rdeg), not 2/Rdeg, so the first Rf of 200 kOhm gave 3.5 dB.
     - serious
     - The gain equation carries n (about 1.35); Rf is 270 kOhm and Cf 56 pF. The ratio 7 : 5 does not depend on n.
     - benches/gm_pair.sp (row gm_outer_pair), benches/gain.sp at every corner
   * - R2
     - A servo on the whole sink current could not be compensated (plant gain about 30 with the Rf Cf pole inside the loop).
     - serious
     - Fixed sinks mirrored from the Gm's unit current carry the Gm current and Ix; a degenerated trim leg of +-2 uA under an integrating servo holds the summing nodes at 0.30 V.
     - benches/loops.sp (pm of the servo), benches/hr.sp (row vsum_window at every corner and seed), benches/startup.sp
   * - R3
     - In test mode the unselected quads put Ron/2 across the summing nodes; with Ron of 1 kOhm the transimpedance fell to 5 % of Rf.
     - serious
     - The switch pattern is kept; Ron is 20 to 30 kOhm and the OTA's input gm at least 1 mS, so X = gm Ron/4 is about 6.
     - benches/testmode.sp (both ratios and each path's swing, rows test_ratio and test_polarity)
   * - R4
     - The natural wiring gave -G and a carrier started at reset release could be 67.5 degrees off.
     - moderate
     - Signs are fixed in the netlists and every bench starts its carrier on the first rise of lo1, two clock edges after reset release. Figures keep their sign.
     - benches/function.sp (row function_tt, signed), benches/testmode.sp (row test_polarity)
   * - R5
     - Subtracting the offset from the magnitude reported 30.6 dB for a true 46 dB.
     - moderate
     - Gk = sqrt((m0 - mz)^2 + (m90 - mz)^2) from segment means of the same run, smallest outputs first.
     - tests/test_measure.py (25 mV offset of either sign with a 2 mV residual), benches/hr.sp
   * - R6
     - A start-up figure taken against the channel's own later mean reads 0 % for a stuck loop or a missing clock.
     - serious
     - Reset is held through the ramp and released on a fixed edge, and the 1 ms mean is compared with a reference run from a converged operating point in the same deck. No figure is printed when the reference is off, when vocm or V(sum) is outside its window, or when the operating point fell back to a transient.
     - benches/startup.sp, tests/test_measure.py (constant and zero reference fail)
   * - R7
     - Supply ripple commutated by the quads lands at 90, 110, 30 and 170 kHz, which the 100 kHz bin misses.
     - serious
     - The same sample is run with and without 50 mV at 100 kHz, and the rejection comes from the rms of the output difference over 200 us.
     - benches/psrr.sp (row psrr, ten draws, each at every corner), tests/test_measure.py (a 90 kHz-only difference)
   * - R8
     - With offset and vocm tolerance the output reached 1.27 V at ss_cold.
     - moderate
     - The swing budget carries offset and vocm; the sinks are sized for 0.5 % sigma.
     - benches/hr.sp (rows out_high and out_low at every corner and seed)
   * - R9
     - 1 nH onto a bare die rang at several GHz after every logic edge, which made the transient runs far too slow for CI.
     - serious
     - hrd_decap puts 200 pF on the die, so the ring moves to about 350 MHz with a Q near 2.
     - doc/timing.rst (timed runs of hr at tt and ss_cold)
   * - R10
     - The 80 nV/rtHz stretch row needs about 9 times the transconductance, not 6.
     - moderate
     - No fix; the stretch row is expected to print unmet near 0.24 uV/rtHz.
     - benches/noise.sp
   * - S1
     - With the envelope held at -1 for only 1 ms, the period 1 ms after the step is the last period, so the settling error is zero for any circuit.
     - serious
     - The -1 envelope is held for 2 ms, and the period ending 1 ms after the step is compared with the last period.
     - benches/function.sp, tests/test_measure.py (a 0.25 ms tail gives about 4.4 %)
   * - S2
     - Signed settling and agreement errors held only to a maximum pass any negative error.
     - serious
     - settle_err_pct is the magnitude in both benches, and the signed value is printed beside it for information. The model's gain_err_db follows the same rule, with gain_err_signed_db beside it.
     - tests/test_measure.py (errors of both signs)
   * - S3
     - Rows required on extracted transistors are judged only on the schematic, so a layout fault in the core passes.
     - serious
     - hrd_core is drawn, and the channel's configuration simulates Magic's extraction of it in every bench, so every row of the specification is judged with the extracted core. Its own configuration of kind analog holds its DRC, LVS, extraction and weight ratio.
     - signoff/hrd.toml (hrd_core's layout), signoff/hrd_core.toml
   * - R11
     - With the sequencer as kit transistors the channel deck took 17.5 s per 0.3 ms at tt, and the whole sign-off 56 minutes before the drawn core was added.
     - serious
     - gain, hr, psrr and later startup and model co-simulate the sequencer's RTL (d_cosim with Icarus) between the same kit clock and output buffers as transistors. function, testmode and loops keep the whole synthesised sequencer, and both forms give the same figures.
     - doc/timing.rst (bench times, both forms compared at tt, CI time)
   * - R12
     - Loops broken by a voltage source at a gate read high where the driving side's impedance is close to the gates'. The CMFB loop read 64 degrees this way and had 48.9 degrees.
     - moderate
     - Every loop is measured by double injection. The CMFB loop was recompensated with 6 pF on each output and a cmo branch at twice the current.
     - benches/loops.sp at every corner (rows cmfb_pm and loops_pm), tests/test_measure.py (a loaded break with a known margin), doc/failures.rst
   * - R13
     - The frozen-state noise estimate takes the flicker noise ahead of the quads at baseband.
     - moderate
     - The noise bench writes every device's share at 1 kHz and at the carrier's harmonics, and takes the sources ahead of the quads at the odd harmonics with the square wave's weights. The breakdown showed the summing-node sinks, which lie after the quads, at over 80 % of the output noise, so the fix mattered little (1.42 to 1.32 uV/rtHz at tt, noise bench by `signoff sim` at tt, schematic blocks and extracted core). The sinks were made four times larger in area, which quartered their flicker noise (0.89 uV/rtHz in the same kind of run, and 0.83 to 0.95 uV/rtHz over the corners in the CI run of 3a19feb).
     - benches/noise.sp and its noise_breakdown.txt (stretch row only), tests/test_model_noise.py (known answers for white and 1/f sources on either side of the quads)
   * - R14
     - The output carries about 0.35 V peak to peak at 20 kHz for a full-scale input, so the peaks and not the mean set the swing.
     - moderate
     - None in the circuit, since a single RC low-pass is specified. The ripple is a datasheet characteristic, and the peaks are held by rows out_high and out_low.
     - benches/hr.sp (rows out_high and out_low)
   * - Q1
     - Every device must stay saturated at 1.62 V and -40 C at both output extremes, which no row showed.
     - serious
     - The sat bench scales a DC input of each sign in the reset state until the outputs reach 0.55 and 1.25 V, the range that bounds the full-scale peaks, and prints the least Vds - Vdsat over every device of hrd_gm, hrd_bias and hrd_tia. The quad switches, which work in triode, and hrd_decap are left out, and so are a drawn core's dummies.
     - benches/sat.sp (row saturation at every corner), tests/test_measure.py
   * - X1
     - Slow transistors at 125 C and 1.62 V (ss_hot_lv): the least headroom for the output stage at the top of the swing.
     - serious
     - The output cascode kept 37 mV. MP10 and MP11 were widened and the cascode bias moved (doc/failures.rst). Now 78 mV.
     - doc/corners.rst (run once outside CI)
   * - X2
     - Fast transistors at 125 C and 1.62 V (ff_hot_lv).
     - serious
     - The output cascode kept 17 mV, the worst case found. Fixed as in X1, now 70 mV. The case is kept as row saturation_hot_low_supply (tt process at 125 C and 1.62 V), which read 27 mV before the fix and 81 mV after.
     - signoff/hrd.toml (row saturation_hot_low_supply), doc/corners.rst
   * - X3
     - Slow transistors with low resistors and capacitors (ss_cold_lowrc): Rf and the cascode bias resistors low against slow devices.
     - moderate
     - No fix needed. After the X1 fix it holds the least output-stage margin, 66 mV.
     - doc/corners.rst
   * - X4
     - Fast transistors with high resistors and capacitors (ff_hot_highrc): Rf high against fast devices, so the largest gain and the lowest servo crossover.
     - moderate
     - No fix needed.
     - doc/corners.rst
   * - X5
     - Slow NMOS and fast PMOS at -40 C (sf_cold): quads and sinks slow against the transconductors and the OTA pair.
     - moderate
     - No fix needed.
     - doc/corners.rst
   * - X6
     - Slow NMOS and fast PMOS at 125 C (sf_hot).
     - moderate
     - The output cascode kept 22 mV before the X1 fix, now 77 mV.
     - doc/corners.rst
   * - X7
     - Fast NMOS and slow PMOS at -40 C (fs_cold).
     - moderate
     - No fix needed.
     - doc/corners.rst
   * - X8
     - Fast NMOS and slow PMOS at 125 C (fs_hot).
     - moderate
     - The output cascode kept 32 mV before the X1 fix, now 85 mV.
     - doc/corners.rst
   * - R15
     - The output offset was set by the unchopped summing-node sinks and the feedback resistors: -12.6 to +9.1 mV over the 30 hr runs of the sign-off, up to 3.2 % of the 0.39 V full scale, or 1.8 degrees of a resolver's angle.
     - serious
     - The sinks and trim units are commutated between sump and sumn by four switches at lo1's timing, driven by chop and chopb from two buf_2 drivers of their own, static in test mode. Rf and the OTA are sized for matching (R22). The hr bench prints the zero-input offset.
     - benches/hr.sp (row offset, at most 2 mV, ten draws, each at every corner), tests/test_measure.py (offset of either sign), tb/hrd_seq_tb.sv (chop against lo1)
   * - R16
     - The test-mode ratio spread from 1.3833 to 1.4121 over 10 samples at tt, with 2 of 20 below 1.38572, because the unselected quads' switches (W 0.42, L 1.5) mismatch by about 0.4 %.
     - serious for production
     - The switches are W 1.68 and L 7, about 4.3 times the matching and the same Ron of 21 kOhm, and the degeneration resistors are 0.69 um wide for half the weights' own spread. Ten samples at tt now give 1.3932 to 1.4030 (testmode bench, `signoff sim` at tt, schematic blocks and extracted core).
     - benches/testmode.sp (row test_ratio_samples, ten draws at tt)
   * - R17
     - Nothing checked the core's common centroid: a placement with a path's units at one end of the row passes DRC, LVS, core_ratio and the gate fault.
     - moderate
     - A bench reads each path's and side's centroid of the units and each path's centroid of the strings from the drawn layout's own extraction, and a planted fault swaps two units of different paths, which LVS passes.
     - signoff/hrd_core.toml (row centroid and fault layout_unit_swap.patch), tests/test_centroid.py
   * - R18
     - The layout script assigned the string links with a greedy track search and worked out the string ends' sides at run time.
     - moderate
     - layout/hrd_core.tcl holds a literal table of the 16 links with their tracks, and one of the 6 string ends.
     - signoff/hrd_core.toml (drc, lvs, core_ratio, centroid)
   * - R19
     - After the sinks became 16 x 16 um, two double crossings at 125 C and 1.62 V fell below the 50 mV saturation margin: fast transistors with high resistors and capacitors (42 mV in hrd_tia) and slow transistors with low ones (48 mV in hrd_bias).
     - moderate
     - In hrd_tia the cascode bias no longer comes from a resistor drop, which followed the resistor corner and not MP8's Vdsat, but from a diode. In hrd_bias the cascode bias resistor R1 is 29 um instead of 24.5 um. Both crossings, and the eight earlier ones, were run again after the offset and switch changes (doc/corners.rst).
     - doc/corners.rst (run once outside CI), benches/sat.sp (rows saturation and saturation_hot_low_supply)
   * - R20
     - The CMFB loop was benched with the 5 pF load only, while the outputs may be loaded by up to 5 pF.
     - moderate
     - The loops bench runs the differential and CMFB loops again with both loads at 0 pF.
     - benches/loops.sp (rows cmfb_pm_unloaded and loops_pm at every corner), tests/test_measure.py
   * - R21
     - scripts/setup.sh did not install matplotlib, so the datasheet's plots could not be made on a fresh machine, and the datasheet gave the middle path as 1.414 times the outer one where the design's ratio is 7/5.
     - low
     - scripts/setup.sh installs matplotlib, the README gives the command that remakes the plots, and the datasheet gives 7/5.
     - scripts/setup.sh in .ci/run, `make plots` run after the whole sign-off run (doc/datasheet.rst)
   * - R22
     - Once the sinks are commutated, each Rf still carries 0.6 V over Rf at all times, so their mismatch (0.35 um units, 93 um2 a half) leaves about 3 mV sigma of offset, and the OTA's input pair about 0.6 mV.
     - serious
     - Each Rf is six res_high_po units of 2.85 um (6730 um2 a half). The OTA's input pair has four times the area (W 1000, L 0.7), and its fold sinks, CMFB sinks and PMOS sources were sized for offset too, which they set as much as the pair did.
     - benches/hr.sp (row offset), benches/loops.sp (rows loops_pm and cmfb_pm)
   * - R23
     - Two channels each at the 2 mV offset row move atan2 by 2.83 mV / 390 mV, 25 arcmin at the worst angle, over the 20 arcmin first planned for the pair before any gain mismatch.
     - moderate
     - The pair's angle row is 30 arcmin, 25 from the offsets and 5 from a gain match of 0.3 %, with an aim of 10.
     - benches/pair.sp (rows pair_angle, ten draws at tt, and pair_angle_corners), tests/test_pair.py (offsets and gain mismatch against the known angle error)
   * - R24
     - A pair run simulates two channels, so pair rows with samples at all three corners would add about as much CPU time as the channel's whole sign-off and pass 30 minutes.
     - moderate
     - The pair's samples run at tt only and its other corners nominal, the long angle sweeps are model records (`make pair-records`), and the function bench runs the co-simulated sequencer at ss_cold and ff_hot, keeping the transistor sequencer at tt.
     - .ci/run within 30 minutes on 8 cores, doc/timing.rst
   * - R25
     - The pair's iref pin takes current into an NMOS diode, as each hrd_bias does, so an NMOS copy tied to a channel's iref pin would sink against that channel's own diode and leave it unbiased.
     - moderate
     - hrd_iref takes the pin's 10 uA into an NMOS diode and sources 10 uA into each channel's iref pin through a cascoded PMOS mirror, sized for 72 mV of headroom at ss_cold (Design failures, Pair's reference mirror out of headroom at ss_cold).
     - benches/pair_iref.sp (row pair_iref_margin at every corner), benches/pair.sp at ss_cold
   * - R35
     - The gain bench with 30 draws at tt gave a conversion gain sigma of 0.118 %, so two channels differ by about 0.17 % sigma and the worst of ten draws lies near the 0.3 % row.
     - serious
     - The degeneration string units are 1.41 by 225.45 um and the tails and reference diodes W 10 and L 8, four to five times their old areas, and the core is redrawn for them. The same 30 draws now give 0.061 % (gain bench, `signoff sim` at tt, schematic blocks and extracted core; Design failures, Gain spread of the core), and the pair's ten draws at tt differ by -0.120 to +0.153 % (CI run of commit ec7590e).
     - benches/pair.sp (row pair_gain_match, ten draws at tt, and pair_gain_match_corners), signoff/hrd_core.toml (core_ratio, centroid and its faults on the redrawn core)
