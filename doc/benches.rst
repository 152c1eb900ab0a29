Benches
=======

Every channel bench includes benches/stimulus.spice, which places the channel's surroundings: the supply through 1 Ohm and 1 nH onto the die, the 80 kHz clock and the reset through 1 kOhm with 5 ns edges, a resolver winding model on each input leg (100 Ohm and 1.5 mH with 4.7 kOhm of loss across the inductance and 100 pF of winding capacitance), iref as 10 uA in parallel with 10 MOhm, vcm as 0.9 V through 10 kOhm, and 5 pF on each output. Reset is held through the operating point and released at 50 us, between two clock edges, so lo1 first rises at 68.75 us and every carrier is started in phase with it. The figures are computed by benches/measure.py from the vectors that each deck writes, and every mean is taken over whole carrier periods.

The testmode and loops benches, and the function bench at tt, run the whole synthesised sequencer as kit transistors (build/seq/hrd_seq.spice). The transient ones include benches/clock_points.spice, which forces time points across each clock edge and sets chgtol=1e-16, because the step control otherwise lets a flip-flop switch inside one step. The gain, hr, psrr, startup, model and pair benches, and the function bench at ss_cold and ff_hot, run the co-simulated form (spice/hrd_channel_cosim.spice), in which the sequencer's logic runs in Icarus through d_cosim between the same kit clock buffer, six lo drivers and two chop drivers as transistors, so the quads and the sink commutator see the same drivers and edges. The core is Magic's extraction of layout/hrd_core.tcl in every channel bench.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Bench
     - Figures
     - Method
   * - function
     - demod_gain, settle_err_pct
     - A command (benches/function_run.py) that runs benches/function.sp with the whole sequencer as transistors at tt, and at ss_cold and ff_hot with the co-simulated channel in place of the transistor one and without the clock points, which only the transistor counter needs. It prints transistor_sequencer as 1 or 0. Resolver with its 3rd at -26 dBc and 5th at -32 dBc, envelope +1 for 0.5 ms and -1 for 2 ms. The gain is the difference of the period means before the reversal and at the end, over 0.4 V. The settling error is the period ending 1 ms after the reversal against the last period, as a share of the settled amplitude. Its magnitude is judged, and the signed value is printed as settle_err_signed_pct.
   * - gain
     - gain_db, vocm, power_mw
     - Zero input, then a clean 200 mV carrier from 0.3 ms after lo1 first rises. The gain is the last period's mean less the zero-input mean, over 0.2 V. Power is the mean of the supply source's power over the last 0.2 ms.
   * - hr
     - hr3_db, hr5_db, offset_mv, vsum, out_max, out_min
     - Segments of 0.2 ms: zero, 3 fc at 0 and 90 degrees, 5 fc at 0 and 90, fc at 0 and 90, all at 200 mV. Each harmonic's response is the magnitude of its two segment means less the zero mean. offset_mv is the magnitude of the zero segment's last period mean of the differential output, with the signed value beside it as offset_signed_mv. vsum is the summing nodes' mean in the zero segment, and the output peaks are taken over the fundamental segments.
   * - psrr
     - psrr_db
     - Zero input, run twice in one sample, without and with 50 mV at 100 kHz on the supply. The rejection is the ripple's rms over the rms of the difference of the differential outputs, over 100 us from 0.1 ms after lo1 first rises. The two runs are two ngspice processes on the same netlist and seed (benches/psrr_pair.py), because the co-simulated logic cannot start a second simulation in one process.
   * - loops
     - pm (three times), cm_pm, cm_pm_unloaded
     - .ac in reset. The differential loop is broken at the OTA's input gates, the common-mode loop between the CMFB amplifier's output and the gates that it controls, and the servo at its sense gates, one at a time with the others closed. Each break holds a 0 V source from the driving side to the gates and a current source into the gates, which take turns in two .ac runs. With Tv = -v(driving side)/v(gates) from the first and Ti = -i(from the driving side)/i(into the gates) from the second, the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection), which keeps the loading of both sides. The margin is read where abs(T) first falls through 1, folded into -180 to 180 degrees. The differential and common-mode loops are then run again with both 5 pF output loads set to 0 pF, the lightest load that the datasheet allows, and the differential margin there is a third pm.
   * - testmode
     - ratio (twice), gain_a, gain_b, gain_c
     - Operating points in reset with test_en high, +200 mV and -200 mV DC on each selected path. Each path's test-mode gain is the difference of its two outputs over 0.4 V, and the ratio is printed for both outer paths.
   * - startup
     - settle_err_pct
     - Two runs of one deck as two ngspice processes (benches/startup_pair.py): a reference from a converged operating point, and a power-up from every node at zero with a 20 us supply ramp and reset held to 50 us, both with the full-scale resolver. The error is the power-up's period mean at 1 ms against the reference's last period, which ends at 0.4 ms, when the reference has long settled. No figure is printed when the reference gain lies outside the function limits, when vocm or V(sum) lies outside its window at 1 ms, or when an operating point fell back to a transient.
   * - noise
     - vn_nv, commutated_share_pct, sink_share_pct, vn_all_1k_nv
     - .noise with the eight states of the counter each frozen by DC lo levels (chop follows lo1), at 1 kHz and at 10 to 150 kHz, with every device's share written out. Sources that reach the summing nodes directly (hrd_tia, the rest of hrd_bias, the quad switches) are taken at 1 kHz. Commutated sources (the core's PMOS and strings ahead of the quads, and hrd_bias's summing-node sinks and trim units behind the sink commutator) reach baseband only through a square wave, so each is taken at the carrier's odd harmonics n fc up to the 15th with the weight 8/(n pi)^2, referred back to 1 kHz by the ratio of the state's gain at 1 kHz to that at n fc, and the rest of the series (2.5 %) is taken at the 15th harmonic. The rms over the states is divided by the demodulated gain that the frozen gains give. vn_all_1k_nv is the older figure with every source at 1 kHz, commutated_share_pct the share of the commutated sources in the estimate and sink_share_pct that of the sinks and trim units, and noise_breakdown.txt in the run folder lists every block's share. Both figures are estimates, because ngspice has no periodic noise analysis.
   * - model
     - gain_db, hr3_db, hr5_db, gain_err_db, gain_err_signed_db, transistor_gain_db, the model's parameters
     - A command (benches/model_run.py) at each corner. The summing-stage deck (benches/model_tia.sp) runs the analog part with the quads frozen in the reset state: its operating points with chop low and with chop high give the output common mode, the offset as their mean (the commutated sinks spend half of each period in either state), the summing-node level and the core's bias current, and a unit differential current pushed into the summing nodes gives the transimpedance at 1 Hz and its -3 dB frequency. The core deck (benches/model_core.sp) runs hrd_core alone at that bias current and summing-node level, and gives each path's transconductance from a 20 mV differential step in test mode. The model (model/hrd_channel.sv) then runs with the sequencer's RTL in Icarus under the hr stimulus, measured as in that bench, and under a short gain stimulus, and the gain deck runs again on the transistors, shortened alike: the carrier starts 0.15 ms after lo1 first rises, and the gain is the period mean 0.3 ms later less the zero-input mean before it. The pair's model (model/hrd_pair.sv, two channel models on one counter) takes each core's transconductances from the drawn pair cell (benches/model_pair_core.sp) and the summing stage's parameters from the channel's deck, because the two summing stages are the same schematic blocks and the bench draws no mismatch. It runs with both windings at full scale, and so does the transistor pair (benches/pair_gain.sp), each channel's gain taken against its own zero-input mean. gain_err_db is the worst magnitude, over the channel and the pair's two channels, of the model's gain less the transistors' in dB, and channel_gain_err_db, pair_sin_gain_err_db and pair_cos_gain_err_db give each with its sign.
   * - sat
     - vds_margin, one figure for each block, devices, tied_devices
     - Operating points in reset, where every quad crosses. The input of each sign is scaled, from a small step and two corrections, until the differential output is 0.7 V, which puts the outputs at 0.55 and 1.25 V. That range is the one that rows out_high and out_low hold the full-scale peaks to, so it bounds the real extremes. show lists Vds, Vdsat and Vgs of every MOSFET, and the figure is the least abs(Vds) - Vdsat over hrd_gm, hrd_bias and hrd_tia at either sign. The quad switches work in triode and are left out, by their instance names in the schematic and by polarity in a drawn core, whose names are flat. hrd_decap's gate capacitors and the sequencer are left out too, and so are a drawn core's dummies, whose terminals are all on one net (tied_devices counts them).
   * - core_dc
     - ratio (twice), gm_a_us, gm_b_us, gm_c_us
     - hrd_core alone (signoff/hrd_core.toml): 5 uA into ibgm, inputs at 0.4 V with a 10 mV differential step, sump and sumn held at 0.30 V, lo and lob in the test-mode pattern for each path in turn. Each path's transconductance is the change of the summing-node current difference over the step, and the ratio is the middle path's over each outer path's.
   * - pair_core_dc
     - ratio, gm_sin_us, gm_cos_us
     - hrd_pair_core alone (signoff/hrd_pair_core.toml), extracted with wire resistance: 5 uA into each core's ibgm, both cores' inputs at 0.4 V with a 10 mV differential step, every summing node held at 0.30 V, every lo high and every lob low, so each quad passes straight. Each core's transconductance is the change of its summing-node current difference over the step, and the ratio is the sin core's over the cos core's. The operating points are solved with reltol=1e-6, because the default tolerance alone moves the ratio by several parts in 1e4 (Design failures, under Pair ratio set by the solver's tolerance).
   * - gm_pair
     - gm_ratio
     - .dc of hrd_gm alone with its drains held at 0.3 V. The outer pair's transconductance over 2/(1.35 x 7 Ru), with Ru read from a unit resistor in the same deck.
   * - centroid
     - excess_pitch, worst_pitch, each group's offset
     - A command (benches/centroid.py) in signoff/hrd_core.toml that reads the drawn layout and no simulation. Magic flattens and extracts build/layout/hrd_core.gds in the run folder, and the device counts by model and the units on each input must equal those of signoff's extracted netlist of the cell. Each transconductor unit takes its side from its gate (inp or inn) and its path from the lo index of the quad switches that its drain reaches, and each string resistor the path of the source bus that its chain reaches, so the classes come from the layout's connectivity and not from the layout script. Dummies, with every terminal on one net, are left out. Each path's and each side's centroid of units and each path's centroid of string resistors is printed in pitches of its row against the row's centre, and excess_pitch is the worst amount by which one exceeds the layout's claim (paths and strings centred, sides within 0.1 pitch). A device that cannot be classified, an empty group or a failed extraction prints no figure.
   * - seq
     - failures, unknown_outputs
     - A command (scripts/seq_bench.py) that runs the Icarus benches of both sequencers and adds up their counts. tb/hrd_seq_tb.sv drives rtl/hrd_seq_logic.sv and the channel model and checks the Johnson sequence and its 45 degree spacing, chop and chopb against lo1 in every state and static in reset and test mode, recovery from each of the eight illegal states within four clocks, every test-mode select with the unused code, and the sign of the demodulated output. tb/hrd_seq_pair_tb.sv drives the pair's sequencer (rtl/hrd_seq_pair.sv, with the kit cells' models) and compares all eight cos lines with their sin lines, settled, 50 ns after every clock edge. It checks the sin lines against the Johnson sequence for 32 clocks after each release, every test-mode select in every state and in reset, and the reset state, and on the RTL alone, where the state register can be forced, recovery from each illegal state. It runs on the RTL and on the synthesised gate netlist. tb/hrd_seq_reset_tb.sv releases rst_n at twelve phases of the clock, a few ps from each edge among them, and counts x or z on lo, lob, chop and chopb while reset is held and after it, on the RTL with the kit cells' models and on the synthesised gate netlist. tb/hrd_seq_pair_reset_tb.sv does the same on the pair's sixteen lines.
   * - flow
     - slack_slow_ns, slack_fast_ns, violations
     - A command (scripts/flow_seq.sh hrd_seq) that takes the synthesised hrd_seq, with each lo and lob line loaded with 0.233 pF and each chop line with 85 fF, through the stock OpenROAD flow for sky130hd in build/flow/hrd_seq, runs the kit's KLayout DRC deck on its GDS, and times the routed design with its parasitics at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate (flow/timing.tcl). The slack is the worst of setup and hold at each corner, and violations counts routing DRC, KLayout DRC, antenna, slew and capacitance violations. A do-not-touch hook keeps the kit clock buffer, the six buf_4 lo drivers and the two buf_2 chop drivers of the RTL, and the nets that the drivers drive, so that the flow neither resizes them nor buffers their lines. The timing script also prints chop's worst skew to lo1 at each corner.
   * - flow_pair
     - slack_slow_ns, slack_fast_ns, violations
     - The same flow on hrd_seq_pair (scripts/flow_seq.sh hrd_seq_pair, in build/flow/hrd_seq_pair), with its own constraints (flow/hrd_seq_pair.sdc). Each lo and lob line is loaded with 0.233 pF, two quad switch gates of 92 fF each when on and 50 fF of wire, and each chop line with 85 fF. chop's skew is taken to its own channel's lo1, and channel_skew_slow_ns and channel_skew_fast_ns give the largest difference in arrival between a cos line and its sin line.
   * - pair
     - gain_match_pct, angle_err_arcmin, crosstalk_db, each channel's gain and offset, the error at each angle
     - The quadrature pair (spice/hrd_pair_cosim.spice) with the drawn pair cell extracted and the co-simulated sequencer. benches/stimulus.spice serves the sin winding and outputs, and the cos winding and outputs get the same leg models and loads. From lo1's first rise the sin winding carries 200 mV times sin(theta) and the cos winding 200 mV times cos(theta) on one carrier, in 0.2 ms segments at theta = 0, 180, 45, 90, 315, 270, 135 and 225 degrees, each boundary at a carrier zero crossing. The order puts 90 and 270 after angles of equal cosine, and 0 and 180 after the zero-input start and each other, so that what is left of the previous segment's settling drops out of the crosstalk. Each segment's last carrier-period mean gives the angle atan2(sin, cos), offsets included, and angle_err_arcmin is the worst error over the eight angles. Each channel's gain is fitted over all eight angles, in which the sines and cosines sum to zero and the offsets drop out, and gain_match_pct is the sin gain over the cos gain less one, with its sign in gain_match_signed_pct. crosstalk_db is the worse of the two channels' output for the other winding at full scale (90 against 270 degrees for the cos output, 0 against 180 for the sin output) below its own. With two identical channels the pair's model reads 0.003 % and 0.56 arcmin under the same stimulus (model/hrd_pair_run.sv with nominal parameters, run once outside CI), the method's own error from the settling left at each segment's end.
   * - pair_testmode
     - ratio (four times), each channel's test-mode path gains, match_a_pct, match_b_pct, match_c_pct
     - As testmode, on the whole pair with its sequencer as transistors held in reset and test mode applied to both channels, the same DC input on both windings. The ratio is printed for both outer paths of both channels, and each path's sin test-mode gain over its cos test-mode gain less one in %.
   * - pair_iref
     - vds_margin, sin_ua, cos_ua, match_pct
     - Operating point of the whole pair with its sequencer as transistors held in reset, windings at their common mode. The margin is the least abs(Vds) - Vdsat over hrd_iref's devices, and the currents are its two outputs into the channels' iref pins.

Measured by voltage injection alone at tt, the CMFB loop read 64.4 degrees where double injection gives 48.9 degrees for the same circuit, because near the 5 MHz crossover the impedance of the diode-connected CMFB output and that of the gates it drives were within a factor of about one. The differential loop read 86.8 degrees against 79.5, and the servo 75.2 degrees by both methods (schematic, before the CMFB was recompensated).
