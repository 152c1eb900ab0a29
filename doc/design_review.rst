Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked from the requirements and the plan alone. They worked the cases below by hand; nothing was simulated for the review itself. A second reading of the plan added cases S1 to S3. Each row names the fix that the design carries and the run or test that covers it.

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
     - benches/psrr.sp (row psrr, 10 samples), tests/test_measure.py (a 90 kHz-only difference)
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
     - settle_err_pct is the magnitude in both benches, and the signed value is printed beside it for information. The model's gain_err_db will follow the same rule.
     - tests/test_measure.py (errors of both signs)
   * - S3
     - Rows required on extracted transistors are judged only on the schematic, so a layout fault in the core passes.
     - serious
     - A configuration of kind analog for hrd_core, with the hr, gain, psrr and loops benches on the channel with the extracted core, comes with the drawn core. It is on the pending list until then.
     - signoff/pending (row core_extracted)
