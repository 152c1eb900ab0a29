Design failures
===============

Each entry gives what failed, its cause and its fix, in the order met.

Sequencer miscounted in the channel
-----------------------------------

In the first channel runs the Johnson counter skipped or repeated states, so lo1 ran at 7/8 or less of its period. The gain bench read 1.04 V/V at tt instead of about 2 (schematic, `signoff sim` at tt). The counter was right in RTL and in gate-level simulation with the kit's Verilog models.

Two causes were found. First, the 5 ns clock edges from the 1 kOhm source reached the flip-flops' clock pins directly. A kit clock buffer (sky130_fd_sc_hd__clkbuf_2) now sits between the clock pin and the counter. Second, and alone enough to miscount, ngspice's step control accepted steps of 0.5 to 1 ns across a clock edge, inside which a flip-flop's master and slave both switched. Tighter tolerances (trtol=1, chgtol=1e-17) cured it at some corners and step limits and not at others. The bench clock now carries a breakpoint every 0.5 ns across each 5 ns edge and for 2 ns after it, which forces the steps there. With points every 0.25 ns the channel gave a demodulated gain of 1.98 at tt (schematic, function bench). With points every 0.5 ns, which cut the steps by 38 %, scratch runs of the channel deck over 0.45 ms gave the eight states in order at tt, ss_cold and ff_hot.

The first whole run with 0.5 ns points then failed the psrr row once, at 11.4 dB for ff_hot sample 8 against 84 dB or more in the other 29 runs. In that sample's rippled run the counter held state 001 for two extra clock periods, so the two runs drifted out of phase. The same deck with 0.25 ns points counted right. The cause is ngspice's charge tolerance, whose default of 10 fC is larger than the charge on a flip-flop's internal nodes (about 2 fC), so the step control never checks the sequencer's switching. The configuration now sets chgtol=1e-16 for every simulation, and the 0.5 ns points stay as a second guard. With both, the failing sample counted right in both runs, with 21 % more steps than before.

Trim gain of the summing-node servo
-----------------------------------

The plan set gm_trim Rf near 1. With the PMOS trim pair's Vsg of 1.0 to 1.15 V at ss_cold, a trim leg of that gain could not reach +-2 uA in a scratch testbench of hrd_bias's schematic with ideal surroundings. The trim leg's degeneration was halved (100 kOhm), so gm_trim Rf is about 2, and the trim reaches about -1.3 to +1.5 uA at the worst corner in that scratch testbench. In the channel the servo crosses at 3.35 kHz with 75.2 degrees of margin at tt, 3.04 kHz with 74.4 degrees at ss_cold and 3.66 kHz with 76.7 degrees at ff_hot (schematic, loops bench, `signoff sim` at each corner).

OTA current above the plan
--------------------------

The plan gave the TIA about 110 uA. In a scratch characterisation testbench pfet_01v8 reached a gm/Id of only 16 to 17 per volt on this kit, even at W = 1000 um and L from 0.25 to 0.5 um, so an input gm of 1 mS needs about 60 uA per input device. The TIA draws about 167 uA at tt in a scratch testbench of its schematic with ideal surroundings. The channel's supply power stays far below its limit, 0.35 mW at tt (schematic, gain bench, `signoff sim` at tt).

Input noise far above the plan's estimate
-----------------------------------------

The first noise bench estimated 1.42 uV/rtHz at 1 kHz at tt, 1.63 at ss_cold and 1.25 at ff_hot (schematic, `signoff sim` at each corner), against the plan's 0.24 uV/rtHz thermal figure and the 80 nV/rtHz stretch row. It took every source at 1 kHz, and the largest term was expected from hand analysis to be the flicker noise of the transconductor's unit tails.

A per-device breakdown (schematic blocks and extracted core, noise bench by `signoff sim` at tt) showed otherwise. The 18 summing-node sinks in hrd_bias (nfet_01v8, 8 x 8 um at 1 uA each) gave 82 % of the output noise power at 1 kHz, the core 17 % and the TIA under 1 %. Each sink's flicker noise was 2.5 times its thermal noise at the output. The sinks' gm is many times the core's transconductance, so their current noise, referred to the input, is large. The bench now takes the sources ahead of the quads at the carrier's odd harmonics (doc/benches.rst), which brings the estimate to 1.32 uV/rtHz with the sinks at 95 % of it.

The sinks are now 16 x 16 um at the same W/L, so their Vdsat and the saturation margins are unchanged while their flicker noise power is a quarter. The estimate fell to 0.89 uV/rtHz at tt, and loops_pm, cmfb_pm and the saturation margins at tt did not move (schematic blocks, extracted core, noise, loops and sat benches by `signoff sim` at tt). In the CI run of 3a19feb the least saturation margin in hrd_bias was 119 mV at ss_cold and 65 mV at ff_hot, the latter in a mirror unit and not in a sink. The sinks' thermal noise now equals their flicker noise. Lower sink gm needs more Vdsat than the 0.30 V summing nodes leave at ss_cold, so the stretch row stays far out of reach with this architecture, and it gates nothing.

CMFB margin below the limit once the loading was kept
-----------------------------------------------------

The common-mode loop was first measured by a voltage source alone at the break between the CMFB amplifier's output (the diode-connected MN13 at cmo) and the gates of the sink devices MN8 and MN9, and read 63.7 to 65.5 degrees. Near the 5 MHz crossover the diode's impedance and the gates' 1 pF are within a factor of about one, so that method read high. Measured by double injection, which keeps the loading of both sides, the loop had 48.9 degrees at tt and ss_cold and 49.4 degrees at ff_hot (schematic, loops bench), below the 50 degree limit. The cmo pole, about 8 MHz, was the main non-dominant pole, with the fold nodes close behind.

Two changes in hrd_tia fixed it. Three MIM units (6 pF) from each output to vss add to the output's common-mode capacitance, which moves the crossover from about 6 MHz to 3.5 MHz and also raises the differential loop's margin. MP14 and MN13 are doubled, so the cmo branch carries 10 uA and its pole moves further out while the loop gain stays the same. The margin is now 67.8, 69.5 and 66.5 degrees at tt, ss_cold and ff_hot, and 65.7 to 70.0 degrees at the eight crossed corners (schematic, loops bench by double injection). Doubling MN13 alone, without MP14, pulled the CMFB amplifier off balance and is not a fix.

Output cascode out of saturation hot at low supply
--------------------------------------------------

The saturation bench (outputs held at 0.55 and 1.25 V by the input) passed at the three locked corners, with at least 65 mV at ff_hot. At the crossed corners with 125 C and 1.62 V it failed in hrd_tia: the output cascode MP10 kept only 17 mV at ff 1.62 V 125 C, 22 mV at sf, 32 mV at fs and 37 mV at ss (extracted core, sat bench). With 1.25 V out of 1.62 V, MP8 and MP10 share 0.37 V. Their Vdsat grows with temperature to about 0.115 V each at 10 uA, and the cascode bias gave MP8 0.24 V, which left MP10 too little.

MP10 and MP11 are now four times wider (W = 80 um), with MP5, which biases them, widened to keep the same current density, so their Vdsat falls to about 0.08 V. The resistors that set MP8's drop are shortened from 44.25 to 40 um. The least margin in hrd_tia is now 65.6 mV over the locked and eight crossed corners (ss with low resistors at -40 C), and the least over the whole channel is 64.5 mV, in hrd_bias at ff_hot (extracted core, sat bench). Widening MP10 alone left 36 mV at ff 1.62 V 125 C.

Co-simulated sequencer
----------------------

Five problems were met while moving the long benches to the sequencer's RTL in d_cosim (schematic, `signoff sim` of gain, hr and psrr at tt).

- The psrr bench hung after its first run, because Icarus cannot start a second simulation in the ngspice process that ran the first ("This VVP simulation has already run and can not be reused"). psrr is now a command bench, benches/psrr_pair.py, which runs the quiet and the rippled deck of one sample as two ngspice processes on the same header, netlist and seed.
- d_cosim holds every output at 0 through the operating point, before Icarus has run, so lob started low where reset needs it high. rtl/hrd_seq_cosim.sv sends lob out inverted and its bridge inverts it back.
- ngspice lowers trtol from 7 to 1 wherever an XSPICE device is present, which nearly doubled the gain bench's run time (115 s against 65 s). spice/hrd_channel_cosim.spice sets xtrtol=7.
- Kit cells that a deck uses directly reach it from the kit's netlist, which has no junction areas. The co-simulated sequencer's netlist, with the kit buffers and their junction areas, is listed as a cell.
- After the RTL was split into the logic and its kit cells, the netlist writer gave the sequencer's ports the inner names of the logic (sequence_logic.test_en). It was found by reading the netlist before any run, and tests/test_seq_spice.py now covers it.

Drawn core
----------

Four problems were met while drawing hrd_core (layout/hrd_core.tcl, `signoff run signoff/hrd_core.toml`).

- Magic's full rules found 410 metal 1 minimum-area errors at first. The kit's generator alternates gate contacts between the top and the bottom of a multi-finger device and left the bottom pads on their own. The fingers are now joined in poly, and with two fingers the lone bottom pad is widened to 0.46 x 0.295 um.
- Tails, diodes and later the 40 um tall input units lay more than 15 um from an n-tap (LU.3). An n-tap strip runs above the tail row, and an n-tap column stands in every gap of the unit row, so every unit sees the same taps.
- Magic extracts every finger as its own device. With the input units drawn as eight fingers of 10 um the extracted core held 294 MOS devices where the schematic has 97 units, and the gain bench on the extracted core ran 2.3 times as long as on the schematic (85 s against 37 s, co-simulated sequencer, same number of time points). The units are now two fingers of 40 um, in the schematic and the layout, so the core extracts to 134 MOS devices and the ratio fell to 1.18. The outer pair's transconductance moved from 1.0212 to 1.0205 of its limit (gm_pair bench, tt).
- The first core_dc deck lost the first operating point's vector when the second opened a new plot, and failed with a divide error. The results are now carried in control-language variables.

Servo capacitor larger than a MIM unit
--------------------------------------

The first cut drew the servo's 20 pF integrating capacitor in hrd_bias as one cap_mim_m3_1 of 100 by 100 um. ngspice simulates it, but the kit's MIM device is at most 30 by 30 um, so the part could not be drawn. It is now an array of eleven 30 by 30 um units (C2[10:0], 20.05 pF against 20.08 pF), and the servo's margin moved by less than 0.1 degree (75.2, 74.4 and 76.6 degrees at tt, ss_cold and ff_hot, schematic, loops bench). Every other MIM in the schematics is within the unit size.

Measurement faults found on the way
-----------------------------------

Three faults of the new measurements were found before their rows were trusted.

- The loop-gain phase was unwrapped from 1 Hz, and a sharp resonance below crossover put it a whole turn away, so one run printed a margin of 408.9 degrees for a true 48.9. The margin is now folded into -180 to 180 degrees, and tests/test_measure.py holds a case with a whole turn below crossover.
- The first saturation bench held a +-0.2 V DC input in the frozen reset state, where all three paths add. That drove one output to 1.278 V at ss_cold, past the 1.25 V range and above the real full-scale peaks (1.184 V, scratch transient), and the row read a miss of 48.5 mV on a device that the real signal never pushes so far. The input is now scaled until the outputs reach 0.55 and 1.25 V, the range that rows out_high and out_low hold the peaks to.
- On the drawn core the saturation measurement found no transconductor devices, because the extraction's names are flat, and show cuts model names to 21 characters, so the polarity of a long schematic name cannot be read. The core's switches are now told apart by name in the schematic and by polarity in the extraction, a device whose polarity cannot be read stops the measurement, and the layout's dummies (every terminal on vdd) are counted apart.

Sequencer through the stock flow
--------------------------------

Three problems were met while taking hrd_seq through the stock OpenROAD flow (scripts/flow_seq.sh, sky130hd).

- Global placement removed the kit's clkbuf_2 and all six buf_2 lo drivers as redundant buffers (RSZ-0026) and then buffered the ports with delay cells, so the routed block would not have had the drivers that the channel benches simulate. A hook before the floorplan (flow/keep_drivers.tcl) marks those instances do-not-touch, and port buffering is limited to the inputs, with buf_2.
- The reset test counted six unknown outputs on the RTL while reset was held. An rst_n declared with an initial value of 0 gives Icarus no falling edge, so the asynchronous reset waited for the first clock edge and lo and lob were x for 6.25 us. The gate models reset on the level and were clean. The testbench now drives rst_n from x to 0 at time zero, as at power-up.
- OpenROAD crashed (signal 11) counting fanout violations where no fanout limit is set, and the kit's Liberty sets none. The flow's violation count takes slew and capacitance violations only, with routing DRC, the KLayout DRC deck and antennas.

Schematic redraw and the planted faults
---------------------------------------

Redrawing hrd_bias with wires moved the lines that circuit_servo_cap.patch changes, so the patch no longer applied. It was rebased onto the new sheet with the same one-line change, and its faulted netlist equals the old faulted netlist apart from internal net names. A patch that a fault entry applies must be rebased whenever its sheet is redrawn.

Unit drains of the bias mirrors hot at low supply with low resistors
--------------------------------------------------------------------

After the sinks became 16 x 16 um, the crossing of slow transistors with low resistors and capacitors at 125 C and 1.62 V left the cascoded unit mirrors of hrd_bias (M[31:30] and their neighbours under the cascodes M1, M12, M18 and M29) 47.6 mV above Vdsat, under the project's 50 mV (sat bench, `signoff sim` at that crossing, schematic blocks and extracted core). The cascode gates sit at iref times R1 above the unit mirror's gate, so a low resistor corner takes headroom from the unit drains, and Vdsat grows with temperature. R1 is now 29 um instead of 24.5 um (about 0.30 V at tt). At the same crossing the least margin in hrd_bias is 79 mV, and at ss_cold, where the output cascode M12 now has less room, it is 80 mV (same bench, `signoff sim` at each corner). A first try at 30.5 um gave 90 mV at the crossing but only 67 mV in M12 at ss_cold, so the resistor was set between the two.

Drawn core for the switch and string changes
--------------------------------------------

Four problems were met while redrawing the quads for switches of W 1.68 and the strings for resistors of 0.69 um (layout/hrd_core.tcl, `signoff run signoff/hrd_core.toml`).

- Scaling the switches' W and L together by 4 (W 1.68, L 6) lowered Ron from 20.8 to 17.8 kOhm at tt, because the narrow-width effect that raises Vth at W 0.42 is gone at W 1.68. The switches are now L 7, which gives 20.7 kOhm (op deck with the kit's combined models at tt, summing node at 0.3 V), so Ron and the test-mode budget are kept. The quads' column pitch grew to 9.5 um.
- The 0.69 um strings span about 61 um either side of the array's centre and overlapped the groups of reference diodes beside them. The ten diodes now lie in one row under the strings, centred on the tail row, with a dummy at each end.
- The planted middle-string fault draws one more string slot, which put the bottom dummy 0.3 um from the diode row's diffusion, under the 0.48 um rule. The faulted array moves up one slot.
- In a configuration of kind analog, signoff refused the first centroid bench because a command bench must list a cell and read the netlist that signoff gives it. The bench now checks that its own extraction of the layout holds the same device counts by model, and the same units on each input, as that netlist, and fails otherwise. A test of the first version also found that a string chain with an open end was still classified, and that case now fails.

Sequencer with the commutator's drivers
---------------------------------------

- The flow's timing script expected exactly six paths to the outputs, so with chop and chopb it would have stopped without figures. It was found by reading before the first run, and it now expects eight.
- The flow's constraints gave every output the lo lines' 62 fF. A chop line carries two commutator gates of W 4 and L 0.5 (12 fF at 0 V on the gate and 34 fF at 1.8 V in an AC run) and the same 50 fF wire estimate, so chop and chopb now have 85 fF of their own. The slacks moved by less than 0.01 ns (flow bench, `signoff sim`).

OTA offset set by its current sources
-------------------------------------

With the sinks commutated and Rf drawn for matching, the OTA's own offset was expected to come from its input pair. In a testbench of hrd_tia alone with ideal, equal sinks (30 samples at tt, schematic), the input-referred offset was 0.875 mV sigma, of which the pair gave 0.63 mV, the fixed fold sinks MN6 and MN7 0.41 mV, the CMFB sinks MN8 and MN9 0.38 mV and the PMOS sources MP8 and MP9 0.20 mV. Four times the pair's area alone left 0.72 mV. The fold sinks are now 20 units of W 3 and L 6 from a diode of their own, the CMFB sinks W 14 and L 4, and MP8 and MP9 W 100 and L 2, all with lower gm and more area, and the input offset fell to 0.335 mV sigma. MP8 at L 2 mirrored from an L 1 reference carried 7.1 uA instead of 9.6 uA, and a first width of 110 um put vocm at 0.906 V, because the lower CMFB loop gain left less room to correct it. A width of 100 um gives 0.901, 0.900 and 0.902 V at tt, ss_cold and ff_hot (gain bench, `signoff sim`).

Output cascode hot at low supply with high resistors
----------------------------------------------------

After the sinks became 16 x 16 um, fast transistors with high resistors and capacitors at 125 C and 1.62 V left the output cascode MP10 of hrd_tia 42 mV above Vdsat (sat bench, `signoff sim` at that crossing). MP8's Vsd was an IR drop across R3 and R4 at a fixed current, which follows the resistor corner (+14 %, and +5 % more at 125 C) and not MP8's Vdsat, so at 125 C and 1.62 V it spread from 0.174 to 0.252 V against a window of 0.163 to 0.245 V. The attempts, in a testbench of hrd_tia alone that agreed with the sat bench:

- A triode replica biasing MP10's gate tracked MP8 well, but its device works in triode, which the saturation figure rightly flags (-2 to -42 mV).
- A diode-connected PMOS of W 5 and L 2 from vdd gave 53 mV hot and 73 mV cold with the old MP8. With MP8 at L 2, diodes of W 4.5, 6 and 7 gave 44, 64 and 74 mV hot.
- Widening MP10 to W 160 made it worse (16 mV), because its lower Vsg gives MP8 more of the room.

The cascode bias is now a diode MP5 of W 7.5 and L 2, so MP8 sees 0.14 V cold to 0.22 V hot, and the fold nodes' bias is a diode MN2 of W 1 and L 7 instead of a resistor drop. The least margin in hrd_tia over the three locked corners and ten crossings is 65.6 mV, at sf_cold in MP8 (sat bench, `signoff sim` on the tia change before it joined the core and sink changes, schematic blocks and extracted core). Rf of 2.85 um units no longer tracks the narrower degeneration resistors across the resistor corners, so the gain moves about 3 % more between ss_cold and ff_hot, within the gain rows.

Pair sequencer's lines past the drivers' limits
-----------------------------------------------

The pair's flow (scripts/flow_seq.sh hrd_seq_pair) gives each lo and lob line two quad switch gates and 50 fF of wire. Each gate holds 92 fF with its gate at vdd and its channel at the summing node's 0.3 V, at tt, ss_cold and ff_hot alike, so a line carries 0.233 pF (scratch AC deck). The kit's buf_2 is rated for 0.149 pF and a 1.5 ns transition at ss_n40C_1v60.

- The first run reported no violation, because repair_design had put a buf_16 between each of the twelve lo and lob drivers and its line. The routed block then drove the lines with buf_16, unlike the netlists that the benches simulate. The do-not-touch hook (flow/keep_drivers.tcl) now marks the buf_2 drivers' output nets too, so the flow leaves them as drawn in the RTL.
- With the lines kept, the flow reports 12 capacitance and 12 slew violations at the slow corner (2.34 ns transitions), with positive slack at both corners (flow_pair bench, `signoff sim`). hrd_seq timed with the same 0.233 pF on its lo lines, instead of the 62 fF of its constraints, gives 6 and 6 and the same slacks (a copy of flow/hrd_seq.sdc, flow run outside signoff). A buf_4 is rated for 0.259 pF at that corner.

Every lo and lob line of both sequencers was then driven by a sky130_fd_sc_hd__buf_6, rated for 0.363 pF at ss_n40C_1v60, and flow/hrd_seq.sdc took the same 0.233 pF per line. Both flows reported no violation. The sharper edges cost every co-simulated bench run time, though: the hr bench at tt without mismatch took 117 s with buf_2, 131 s with buf_4 and 144 s with buf_6 (`signoff sim`, three copies run side by side), and the first whole CI run with the pair took 41 minutes. The drawn lo wires inside the core and the pair cell hold 8.1 to 8.6 fF of capacitance per line in the extraction, well inside the 50 fF that the constraints allow, so the lines are now driven by buf_4, rated for 0.259 pF. The channel and each channel of the pair keep the same drive as each other, and chop and chopb keep their buf_2 drivers (85 fF). Both flows report no violation, with slacks of 0.82 and 0.27 ns (hrd_seq) and 0.79 and 0.27 ns (hrd_seq_pair) at the slow and fast corners, 3.49 and 3.70 ns from the clock to lo at ss_n40C_1v60, and at most 1.7 ps between a cos line and its sin line (flow and flow_pair benches, `signoff sim`).

Pair ratio set by the solver's tolerance
----------------------------------------

The first pair_core_dc deck gave a sin over cos ratio of 1.00027 at tt on the extracted pair, a little over half of the row's window of 0.05 %, although the two cores' extracted devices agreed in every model and size (`signoff sim signoff/hrd_pair_core.toml pair_core_dc --corner tt`). A copy of that run's deck with every wire resistance scaled by 1e-6 gave 1.00071, so the wires did not set it. The 20 mV step moves the summing-node difference by about 0.28 uA, which ngspice's default reltol of 1e-3 resolves only to a few nA, and the error differs between the two cores because their nodes are solved in a different order. With reltol=1e-6, abstol=1e-15 and vntol=1e-9 both copies gave a ratio of 1 to six digits and 13.9912 uS for each core, and the deck now sets those tolerances.

Gain spread of the core
-----------------------

One channel's conversion gain had a sigma of 0.118 % over 30 draws at tt (gain bench), where the pair's gain match needs about 0.07 %. The core's part was broken down on its extraction with core_dc, 30 draws at tt, through G = gm_b + (gm_a + gm_c)/sqrt 2, each path's transconductance weighted by its share of the fundamental. Each group of devices was then simulated again with its mismatch multiplied by zero in a scratch copy of the kit's model. That keeps every random draw in its place, so a group's term is the spread of the change in G from draw to draw.

.. list-table::
   :header-rows: 1

   * - Sigma of G
     - Before: strings of 0.69 um, tails W 4 L 4
     - After: strings of 1.41 um, tails W 10 L 8
   * - all mismatch
     - 0.128 %
     - 0.103 %
   * - degeneration strings
     - 0.073 %
     - 0.024 %
   * - tails and reference diodes
     - 0.046 %
     - 0.026 %
   * - transconductor units
     - 0.001 %
     - 0.010 %
   * - quad switches
     - 0.090 %
     - 0.083 %

Both columns are `signoff sim signoff/hrd_core.toml core_dc --corner tt --samples 30 -j 2` on the extracted core, before on 2e1a8ea and after on the design described here, and with 30 draws each figure is good to about 13 %. A first breakdown left each group's draws out altogether, which moves every later device onto other random numbers, so a term was only the difference of two variances. It read 0.100 % for the strings and 0.073 % for the tails, and did not look at the switches.

The switches are a term of the test mode that core_dc uses. Both switches of the two quads that are not selected conduct, and their mismatch splits that path's current between sump and sumn. In the channel one switch of each pair is on at a time, in series with the units' drain current, so this term is not expected in the channel's gain. Without it, the core's own terms fell from 0.086 to 0.037 %.

The string units are now 1.41 by 225.45 um, 4.2 times the area, and give 52.2 kOhm at tt as before (op deck with the kit's models). The tails and the ten reference diodes are W 10 and L 8, five times the area. At W 8 and L 8, with the old W/L of 1, the devices fall in the model's L 8 bin, whose threshold is higher. The reference's Vsg at ss_cold rose from 1.232 to 1.247 V, which took 14 mV from the Vds of hrd_bias's M12, the sink of ibgm (sat bench at ss_cold). A W/L of 1.25 brings it back to 1.234 V.

The longer tails have less output conductance, so G is 1.2 % higher and the channel's gain 0.1 dB higher. They also carry a little less current than the diodes at the tails' lower Vsd, so the core's DC current into the summing nodes fell by 1.7 % at tt and 3.5 % at ss_cold, and not at ff_hot (op deck of hrd_gm's schematic with the summing nodes at 0.3 V). The servo takes up the difference. At ss_cold its amplifier's M61 in hrd_bias keeps 66 mV above Vdsat instead of 120 mV, the least in the channel at that corner, and with 125 C and 1.62 V at the ss corner and high passives, a combination that no row judges, 45 mV instead of 62 mV (sat bench, schematic blocks and extracted core). The least margins at the crossings ss_hot_lv and ss_hot_lv_lowrc of doc/corners.rst did not move (80.6 and 79.1 mV, sat bench at those two corners added in a configuration under build/).

In the channel the gain's sigma is now 0.061 % over 30 draws at tt, 2.0001 to 2.0059 V/V, against 0.118 % before (gain bench, `signoff sim signoff/hrd.toml gain --corner tt --samples 30 -j 2`, schematic blocks and extracted core).

Drawn core for the larger strings and tails
-------------------------------------------

Three problems were met while redrawing hrd_core for the new strings and tails (layout/hrd_core.tcl, `signoff run signoff/hrd_core.toml --only drc,lvs`, then `--only pex,spec`).

- A tail of L 8 is 8.6 um wide, more than the units' 5 um pitch. The tails of even columns now form one row and those of odd columns a second row above it, each in its unit's column and each row with a dummy at both ends. The ten reference diodes lie at a 10 um pitch.
- The first redraw put the drain of column 1's tail, now left of the first unit, beyond the end of the source buses. LVS found one tail too many in the layout, with its drain open. The source buses now reach the first dummy's column.
- The 225.45 um strings are longer than the array is wide, so the n-well and its ring widen to 241.5 um. The core measures 241.5 by 147.6 um (35641 um2), against 184.5 by 110.3 um (20347 um2) before. The planted middle-string fault keeps its form: two more slots, and the faulted array moved up one slot.

Pair's reference mirror out of headroom at ss_cold
--------------------------------------------------

hrd_iref takes the pair's 10 uA into an NMOS diode and sources 10 uA into each channel's hrd_bias iref pin, which sits at 0.98 V at ss_cold, through a cascoded PMOS mirror. At ss_cold and -40 C the PMOS threshold is about 1.2 V, so the mirror's input leg has little room (scratch decks of the mirror loaded by two hrd_bias schematics, ss_cold and ff_hot):

- The first cut biased the cascodes from a resistor in the reference leg (W 1, L 62, about 20 kOhm) and used mirror devices of W 40 and L 10. The reference leg needed 1.37 V of Vsg, its NMOS sink fell into triode at 84 mV, and each output gave 7.6 uA instead of 10.
- A separate cascode-bias leg, a diode of W 2 and L 20 at 5 uA, needed more than 1.6 V of Vsg, and its sink fell into triode too. W 4 and W 8 at L 8 left that sink 50 and 24 mV short.

The mirror devices are now W 160 and L 10 (W/L 16, in weak inversion, so their Vdsat is about 0.11 V at ss_cold) and the bias diode W 12 and L 8, which puts its Vsg between the cascodes' Vsg plus the mirror's Vdsat and vdd less its sink's Vdsat. The pair_iref bench gives a least margin of 72 mV at ss_cold, 94 mV at tt and 118 mV at ff_hot, with 9.71, 9.89 and 10.03 uA into each channel (`signoff sim signoff/hrd.toml pair_iref`, schematic blocks and extracted pair cell).

Pair benches' first cuts
------------------------

- The first pair_iref deck left the reset, test and select inputs of stimulus.spice undriven, because it held no sequencer. Its operating point failed gmin and source stepping and fell back to a transient one, which the tool notes warn leaves latches unsettled. The deck now drives those pins, and its operating point converges by gmin stepping.
- The first pair_testmode deck chose the path with `if $path eq b` in the control block, which ngspice reads as a vector named b, and the run printed no figure. The six operating points are now written out one by one, as in the testmode bench.
- The whole CI run with the pair's rows in signoff/hrd.toml took 41 minutes, because signoff starts rows in their order and the pair's twelve runs started only after every row of the channel (Run times).
