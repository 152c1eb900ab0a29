# arowana-demod

arowana-demod is a harmonic-rejection synchronous demodulator for one resolver winding, drawn for SKY130 at 1.8 V. It turns the winding's 10 kHz carrier into a differential baseband voltage with 6 dB of conversion gain, and rejects the carrier's third and fifth harmonics. Three current-commutating sub-mixers are driven by square waves at 0, 45 and 90 degrees, and their currents are summed with weights 5 : 7 : 5 made of unit devices, so the weighted local oscillator is a three-level staircase whose (8n-5)th and (8n-3)th harmonics cancel. The summing nodes' DC sinks are commutated with the carrier too, and the feedback resistors and the OTA are sized for matching, so the output offset stays within 0.5 % of full scale, the error that counts most in the angle that a resolver interface computes from two such channels. hrd_pair is that interface's quadrature pair: a sin and a cos channel on one sequencer, with their cores drawn as one mirrored cell and their gains matched to about 0.1 %.

```
                 +------------------------------ hrd_core ------------------------+
  inp, inn ----->| hrd_gm  5 | 7 | 5 units --> hrd_quad x3 ------------------------|--> sump, sumn
                 +------------------------------------------^---------------------+       |
  clk, rst_n,                                               | lo[2:0], lob[2:0]          v
  test_en, ----> hrd_seq (Johnson counter, test mode)                        +--------------------+
  test_sel[1:0]      | chop, chopb                                           | hrd_tia            |
                     v                                                       | FC OTA, CMFB,      |--> outp, outn
  iref --------> hrd_bias (mirrors, commutated sinks, trim servo) ---------->| Rf || Cf per half  |
  vcm ---------------------------------------------------------------------->|                    |
  vdd, vss ----> hrd_decap (200 pF)                                          +--------------------+
```

## Results

Figures from the latest whole run of .ci/run in a fresh clone of commit ec7590e with ../shared beside it and an empty HOME, which took 1531 s and 10182 CPU seconds on 8 cores and ended in SIGNOFF PASS for all four configurations: signoff/hrd.toml, signoff/hrd_pair.toml, signoff/hrd_core.toml and signoff/hrd_pair_core.toml. In every channel row the core is Magic's extraction of layout/hrd_core.tcl with its capacitances, in every pair row the two cores are the extraction of the pair cell, and hrd_bias, hrd_tia, hrd_decap, hrd_iref and the sequencer are schematics. signoff's own table therefore says "met on the schematic" for those rows, because part of the netlist is schematic. Rows with samples run ten fixed-seed mismatch draws, each draw at every corner that the row names, and the table gives the worst of them. The tt column is the worst at tt, and the last column the worst over tt, ss_cold and ff_hot. doc/datasheet.rst gives the least, typical and greatest value of every row of the channel.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_tt, demodulated gain | 1.679 to 2.371 V/V | 2.003 | tt only | met |
| function, demodulated gain | 1.679 to 2.371 V/V | 2.003 | 1.952 (ff_hot) | met |
| settling | at most 1 % | 2.5e-6 % | 1.0e-3 % (ss_cold) | met |
| hr3, under mismatch | at least 34 dB | 53.5 dB | 53.0 dB (ff_hot) | met |
| hr5, under mismatch | at least 34 dB | 57.3 dB | 57.2 dB (ff_hot) | met |
| gain | 4.5 to 7.5 dB | 6.03 dB | 5.81 dB (ff_hot) | met |
| psrr, under mismatch | at least 45 dB | 74.9 dB | 72.3 dB (ss_cold) | met |
| cmfb_pm, by double injection | at least 50 deg | 72.1 deg | 68.1 deg (ff_hot) | met |
| test_ratio (both outer paths) | 1.38572 to 1.44228 | 1.3976 | tt only | met |
| vocm | 0.88 to 0.92 V | 0.9007 V | 0.8994 V (ss_cold) | met |
| power | at most 1.2 mW | 0.367 mW | tt only | met |
| loops_pm (differential loop at 5 and 0 pF, servo) | at least 50 deg | 76.2 deg | 75.8 deg (ss_cold) | met |
| startup | at most 1 % | 1.8e-3 % | 2.8e-3 % (ss_cold) | met |
| model_agreement (model against transistors, channel and both channels of the pair) | at most 0.3 dB | 0.0024 dB | 0.011 dB (ss_cold) | met |
| seq_bench, seq_reset (both sequencers) | 0 | 0, 0 | logic, no corners | met |
| flow_slack_slow, flow_slack_fast, flow_violations | at least 0 ns, 0 ns, at most 0 | 0.82 ns, 0.27 ns, 0 | the flow's own corners | met |
| hr3_stretch, hr5_stretch | at least 45 dB | 53.5, 57.3 dB | 53.0, 57.2 dB (ff_hot) | met (stretch) |
| noise_stretch | at most 80 nV/rtHz | 577 nV/rtHz | 587 nV/rtHz (ss_cold) | missed (stretch, an estimate) |
| model_hr3 (project, model) | at least 34 dB | 54.0 dB | 53.7 dB (ff_hot) | met |
| gm_outer_pair (project) | 0.9 to 1.1 | 1.033 | 1.036 (ss_cold) | met |
| vsum_window (project) | 0.15 to 0.45 V | 0.277 to 0.321 V | 0.261 V (ff_hot), 0.343 V (ss_cold) | met |
| out_high, out_low (project) | at most 1.25 V, at least 0.55 V | 1.208 V, 0.592 V | 1.214 V, 0.587 V (ff_hot) | met |
| offset (project) | at most 2.0 mV | 1.16 mV | 1.20 mV (ff_hot) | met |
| test_ratio_samples (project, 10 draws at tt) | 1.38572 to 1.44228 | 1.3950 to 1.4013 | tt only | met |
| test_polarity (project) | above 0 | 1.264 V/V | tt only | met |
| saturation (project) | at least 50 mV | 97 mV | 66 mV (ss_cold) | met |
| saturation_hot_low_supply (project) | at least 50 mV | 75 mV at 125 C and 1.62 V | tt only | met |
| cmfb_pm_unloaded (project, outputs at 0 pF) | at least 50 deg | 65.4 deg | 60.0 deg (ff_hot) | met |
| flow_pair_slack_slow, flow_pair_slack_fast, flow_pair_violations (project) | at least 0 ns, 0 ns, at most 0 | 0.79 ns, 0.27 ns, 0 | the flow's own corners | met |
| pair_gain_match (signoff/hrd_pair.toml, 10 draws at tt) | at most 0.3 % | 0.153 % | tt only | met |
| pair_gain_match_corners (nominal) | at most 0.3 % | | 0.013 % (ss_cold) | met |
| pair_angle (10 draws at tt) | at most 30 arcmin | 10.3 arcmin | tt only | met |
| pair_angle_corners (nominal) | at most 30 arcmin | | 2.7 arcmin (ss_cold) | met |
| pair_crosstalk (10 draws at tt) | at least 60 dB | 126.4 dB | tt only | met |
| pair_crosstalk_corners (nominal) | at least 60 dB | | 160.6 dB (ss_cold) | met |
| pair_test_ratio (both channels) | 1.38572 to 1.44228 | 1.3976 | tt only | met |
| pair_iref_margin | at least 50 mV | 94 mV | 72 mV (ss_cold) | met |
| core_ratio (signoff/hrd_core.toml) | 1.38572 to 1.44228 | 1.3978 | 1.3959 (ff_hot) | met, core alone |
| centroid (signoff/hrd_core.toml) | at most 0 pitch beyond the layout's claim | 0 | 0 | met, drawn layout |
| pair_core_ratio (signoff/hrd_pair_core.toml) | 0.9995 to 1.0005 | 1.00000 | 1.00000 | met, pair cell alone, with wire resistance |

gm_outer_pair runs hrd_gm's schematic alone, core_ratio runs the extracted core alone, and centroid reads the drawn core's own extraction. The model rows come from the real-number model with its parameters from block decks of the same corner. In the same run the drawn core and the pair cell passed the kit's KLayout DRC deck and Magic's full rules with no error and matched their schematics in LVS. The core measures 241.5 by 147.6 um (35641 um2) and the pair cell 497.4 by 154.2 um (76700 um2). All seven planted faults were caught in that run: the servo's integrating capacitor with its array range left out fails loops_pm at 33.5 degrees, the middle path's degeneration string drawn with the outer paths' seven units (in schematic and layout alike) fails model_hr3 at 25.66 to 25.70 dB (model, over the three corners), the Johnson feedback taken without its inversion fails seq_bench with 370 failures over both sequencers, the pair's cos drivers taken one phase off fail pair_test_ratio at 0.716, a unit's gate left unconnected in the core's layout fails LVS, two units of different paths swapped in the core's order table, which LVS passes, fail centroid by 0.2 pitch, and the pair cell's cos lo lines drawn without the mirror fail LVS.

The output offset is the zero-input mean of the hr bench. Over its ten draws at three corners it lies between -1.20 and +0.60 mV, 0.30 % of the 0.40 V full scale at worst. The draws differ from those of earlier runs because the core's devices changed. The pair's two channels differ in gain by -0.120 to +0.153 % over ten draws at tt (sigma 0.084 %), against 0.118 % sigma for one channel's gain before the core's strings and tails were enlarged, and their angle error, offsets included, is at most 10.3 arcmin (doc/datasheet.rst, Quadrature pair).

The noise row is an estimate from .noise with each switch state frozen, in which the commutated sources, ahead of the quads and behind the sink commutator, are taken at the carrier's odd harmonics (doc/benches.rst). The summing-node sinks' thermal noise sets it, and it stays far above the stretch row, which gates nothing.

The weight ratio is held to its window at typical by the specification, and over ten mismatch draws at tt by the project's row test_ratio_samples, which the quads' switches of W 1.68 and L 7 brought inside the window (doc/datasheet.rst, Test mode).

signoff/pending is empty. The ten crossed corners of doc/corners.rst were run once outside CI before the core's strings and tails, the lo drivers and the pair were changed, and were not run again since.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| hrd_gm | xschem/hrd_gm.sch | three split-tail PMOS pairs of 5, 7 and 5 units per side, unit tails of 0.5 uA (W 10, L 8), degeneration strings of 7, 5 and 7 unit resistors of 1.41 by 225.45 um (52.2 kOhm) |
| hrd_quad | xschem/hrd_quad.sch | four nfet_01v8 switches of W 1.68 and L 7 for a 0.1 % conductance match, Ron about 21 kOhm |
| hrd_core | xschem/hrd_core.sch, layout/hrd_core.tcl | hrd_gm and three hrd_quad, drawn in common centroid by a Magic Tcl script |
| hrd_pair_core | xschem/hrd_pair_core.sch, layout/hrd_pair_core.tcl | the quadrature pair's two cores, xsin and xcos, sharing vdd and vss, drawn as one cell mirrored about its centre line |
| hrd_bias | xschem/hrd_bias.sch | cascode mirrors from iref, summing-node sinks (18 units of 16 x 16 um) and trim leg commutated between sump and sumn by four switches at lo1's timing, integrating servo to 0.30 V |
| hrd_tia | xschem/hrd_tia.sch | folded-cascode OTA with resistive-sense CMFB, input pair of W 1000 and L 0.7, Rf 270 kOhm of 2.85 um units (6730 um2) and Cf 56 pF per half, 6 pF from each output to vss for the CMFB loop's margin |
| hrd_decap | xschem/hrd_decap.sch | 200 pF of gate capacitance |
| hrd_seq | rtl/hrd_seq.sv, rtl/hrd_seq_logic.sv | four-stage Johnson counter with test-mode override, synthesised to sky130_fd_sc_hd, with a kit clock buffer, a buf_4 on each lo line and a buf_2 on chop and chopb |
| hrd_seq_pair | rtl/hrd_seq_pair.sv, rtl/hrd_seq_logic.sv | the quadrature pair's sequencer: the same counter and clock buffer, with its own six lo drivers (buf_4) and two chop drivers (buf_2) for each of the sin and cos channels |
| hrd_channel | spice/hrd_channel.spice, spice/hrd_channel_cosim.spice | the level above, with the extracted core and estimated wire loads for the other blocks in spice/wires/; the second form co-simulates the sequencer's logic |
| hrd_iref | xschem/hrd_iref.sch | the pair's reference mirror: iref into an NMOS diode, 10 uA sourced into each channel's hrd_bias by a cascoded PMOS mirror of W 160 and L 10 devices |
| hrd_pair | spice/hrd_pair.spice, spice/hrd_pair_cosim.spice | the quadrature pair: hrd_pair_core, each channel's hrd_bias, hrd_tia and hrd_decap, hrd_iref and hrd_seq_pair; the second form co-simulates the sequencer's logic |
| hrd_channel_model | model/hrd_channel.sv | real-number SystemVerilog model of the channel, with its parameters from block decks at each corner |
| hrd_pair_model | model/hrd_pair.sv | two channel models on one counter, each with its own parameters |

The layout of hrd_core places the 34 transconductor units of 2 fingers in one common-centroid row with a dummy at each end, each path centred on the row and each side within a tenth of a pitch of it. Every unit's tail lies in its column. A tail of L 8 is wider than the 5 um pitch, so the tails of even columns form one row and those of odd columns a second row above it, each with a dummy at both ends. The 19 string resistors of 1.41 by 225.45 um lie across the array with dummies at both ends, the links between them drawn from a literal table of links and tracks, and the ten reference diodes lie in one row beneath them at twice the unit pitch. The three quads are mirrored about the summing buses, with each lo line crossing sump and sumn once. It measures 241.5 by 147.6 um (35641 um2).

![hrd_core layout](doc/hrd_core_layout.png)

The pair's two channels set their gains by the ratio of each core's degeneration strings to its feedback resistors, so the two cores are drawn as one cell, hrd_pair_core, mirrored about its centre line. The two cores are then drawn and routed alike, and a gradient along the centre line moves both alike. A gradient across it still moves the two cores' strings apart by its slope times the 256 um between the cores' centres, which only the placement of each channel's feedback resistors beside its own strings can cancel. layout/hrd_pair_core.tcl reads the drawn core from build/layout/hrd_core.gds, takes its outline and its ports from its labels when it runs, and places the sin core left of the centre line and the cos core mirrored right of it. Every route is drawn once for the sin core and mirrored for the cos core. The lo lines drop straight from each core's lower edge to the pair's ports on metal 3, all of the same length, the inputs and ibgm leave on metal 2 at the outer sides, and the summing nodes run into the gap between the cores and down to the lower edge. vdd is joined across the top on metal 3 and vss across the bottom on metal 4. The cell measures 497.4 by 154.2 um (76700 um2), and its extraction holds 310 devices, exactly twice the core's 155. In `signoff run signoff/hrd_pair_core.toml` of the CI run of commit ec7590e it passed the kit's KLayout DRC deck and Magic's full rules and matched its schematic in LVS (218 devices once fingers are merged and dummies dropped, and 24 ports). The sin over cos transconductance ratio, extracted with wire resistance and every quad passing straight, was 1 to six digits at tt, ss_cold and ff_hot, with 14.161, 12.967 and 15.217 uS in each core. That row sees only what the drawn cell adds, because no gradient is simulated. The planted fault, the cos core's lo drops drawn without the mirror, failed LVS.

![hrd_pair_core layout](doc/hrd_pair_core_layout.png)

The xschem schematics are the sources, written in xschem's file format with no script and netlisted by xschem. Each sheet is drawn with wires in signal-flow order, supply at the top and the signal from left to right, with labels only on ports and on nets that would cross the sheet. Repeated units are instance arrays (XMa[5:1] and the like), so every unit is its own instance with its own mismatch draw.

## Model

model/hrd_channel.sv reads as the channel's equations. The summing current is the sum over the three paths of each path's transconductance times its quad's sign (+1 through the lo switches, -1 through the lob switches, 0 with both on) times the input voltage, and the differential output follows it through a first-order low-pass of the summing stage's transimpedance and pole, about the output common mode plus the offset. The model bench (benches/model_run.py) takes those parameters at each corner from two block decks: the analog part with the quads frozen gives the transimpedance, its pole, the output common mode and offset (benches/model_tia.sp), and the core alone gives each path's transconductance (benches/model_core.sp). It then runs the model with the sequencer's RTL in Icarus under the hr bench's stimulus and a shortened gain stimulus, runs the transistor channel's gain deck again, shortened alike, and prints the model's gain and rejection with its gain error against the transistors.

model/hrd_pair.sv places two channel models on one counter. The model bench also runs the drawn pair cell alone (benches/model_pair_core.sp) for each core's transconductances, runs the pair's model and the transistor pair (benches/pair_gain.sp) with both windings at full scale, and its agreement figure is the worst over the channel and the pair's two channels.

`make records` runs the model bench at tt and then the records too long for CI on the model (scripts/model_records.py): rejection against harmonic order to the 15th, a full electrical turn of the resolver with harmonics in the winding, the output ripple and the settling after an envelope reversal. The results, misses included, are written to doc/records.

## Sequencer

rtl/hrd_seq_logic.sv is a four-stage Johnson counter with a test-mode override, and rtl/hrd_seq.sv adds the kit clock buffer, the six lo drivers and the two drivers of the sink commutator (chop and chopb). The seq bench (scripts/seq_bench.py) runs tb/hrd_seq_tb.sv, a self-checking testbench around the logic and the channel model, and tb/hrd_seq_reset_tb.sv, a reset test that releases rst_n at twelve clock phases and counts unknown or floating outputs on the RTL and on the synthesised gates. The flow bench (scripts/flow_seq.sh hrd_seq, `make flow`) takes the synthesised netlist through the stock OpenROAD flow for sky130hd in build/flow/hrd_seq, checks the routed GDS with the kit's KLayout deck, and times it at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate (flow/).

rtl/hrd_seq_pair.sv drives the quadrature pair's two channels from one hrd_seq_logic, with each channel's own six lo drivers and two chop drivers, and `make` builds its transistor netlist and co-simulated form beside hrd_seq's (build/seq/hrd_seq_pair.spice, build/seq/hrd_seq_pair_cosim.spice, with pins vdd, vss, the five inputs, then the sin lines and the cos lines). In the co-simulated form one d_cosim block, the same compiled logic as hrd_seq_cosim, feeds both channels' drivers. The seq bench also runs tb/hrd_seq_pair_tb.sv, which checks every cos line against its sin line and the sin lines against the sequence, and the pair's reset test, on its RTL and gates, and the flow_pair bench (scripts/flow_seq.sh hrd_seq_pair) takes it through the same flow. Both flows load each lo and lob line with its two quad switch gates and wire, 0.233 pF, which is why every lo and lob driver is a buf_4 (Design failures, Pair sequencer's lines past the drivers' limits).

## Quadrature pair

hrd_pair (spice/hrd_pair.spice) holds a sin and a cos channel for the resolver's two secondary windings. The two cores are the drawn pair cell hrd_pair_core, each channel has its own hrd_bias, hrd_tia and hrd_decap, hrd_iref feeds both channels' bias from the pair's one iref pin, and hrd_seq_pair drives both channels from one counter with each channel's own drivers. The pair bench runs the pair with the co-simulated sequencer and the pair cell extracted at eight rotor angles, and prints the gain match of the two channels, the angle error with the offsets included, and the crosstalk between them (doc/datasheet.rst, Quadrature pair). `make pair-records` runs the pair's model over whole electrical turns at 50 Hz and 1 kHz with the gains and offsets of the pair bench's ten draws at tt, and writes the angle error to doc/records.

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | both channels and the sequencer |
| sinp, sinn, cosp, cosn | in | 0.4 V common mode, 200 mV peak differential each | the sin and cos windings |
| sin_outp, sin_outn, cos_outp, cos_outn | out | 0.9 V common mode | the two baseband outputs, 5 pF load each |
| vcm, iref, clk, rst_n, test_en, test_sel0, test_sel1 | in | as for hrd_channel | shared by both channels |

## Ports of hrd_channel

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog blocks and sequencer |
| inp, inn | in | 0.4 V common mode, 200 mV peak differential | resolver winding |
| outp, outn | out | 0.9 V common mode | baseband output, 5 pF load each |
| vcm | in | 0.9 V, 10 kOhm source | output common-mode reference |
| iref | in | 10 uA into the pin | bias reference current |
| clk | in | 80 kHz, CMOS levels | sequencer clock |
| rst_n | in | active low, asynchronous | sequencer reset |
| test_en, test_sel0, test_sel1 | in | CMOS levels | test mode and selected path (0, 1, 2 for 0, 45, 90 degrees) |

The output is positive for an input in phase with lo1, which first rises on the second rising clock edge after rst_n is released. In test mode the selected quad passes its currents straight and the two others conduct both ways, so their currents cancel. The output for a DC input is then the selected path's test-mode gain. The two conducting quads also load the summing nodes, so each test-mode gain reads below that path's gain in operation, by the same factor for every path, and only the ratio of two paths' test-mode gains stands for the ratio of their weights.

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice (with d_cosim and its Icarus shim), Icarus Verilog, xschem, Magic, KLayout, Netgen, Yosys (with read_slang), OpenROAD with its flow scripts in $FLOW_HOME, and Python 3 with NumPy and pytest. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything still failing is listed in signoff/pending.

On a fresh machine, from the project root:

```
bash scripts/setup.sh && make tt      # the channel demodulating at tt, with its figures
bash scripts/setup.sh && make test    # unit tests, then signoff run on every configuration
```

`make` alone netlists every schematic with xschem and builds into build/ the sequencer's transistor netlist, its co-simulated form (the same kit buffers around the compiled RTL, which spice/hrd_channel_cosim.spice uses), the compiled RTL and the sequencer's testbenches. `make layout` (part of `make`) draws hrd_core and then hrd_pair_core into build/layout with Magic, and `make png` redraws doc/hrd_core_layout.png and doc/hrd_pair_core_layout.png with a Python that has the klayout module ($PYTHON_EXE). The testmode and loops benches and the function bench at tt run the whole sequencer as transistors, and the gain, hr, psrr, startup, model and pair benches and the function bench at ss_cold and ff_hot run the co-simulated form. The pair_iref bench holds the pair's transistor sequencer in reset at its operating point.

There are four sign-off configurations. signoff/hrd.toml holds every row of the specification on the channel, with the core extracted from its layout, and the model's agreement for the pair. signoff/hrd_pair.toml holds the quadrature pair's rows: gain match, angle error and crosstalk over ten draws at tt and nominal at ss_cold and ff_hot, both channels' test-mode ratios, the reference mirror's headroom, and the planted fault of the pair's sequencer. `make test` runs the other three beside signoff/hrd.toml, so that the pair's long runs start at once. signoff/hrd_core.toml holds the core alone: DRC, LVS, extraction, its middle-to-outer weight ratio from a DC bench, the common centroid of its units and strings read from the drawn layout's own connectivity (benches/centroid.py), and two planted layout faults. signoff/hrd_pair_core.toml holds the pair cell: DRC, LVS, extraction with wire resistance, the sin over cos transconductance ratio from a DC bench with every quad passing straight, and a planted layout fault. Benches are in benches/, their measurements in benches/measure.py, and the tests of those measurements in tests/.

## Documents

doc/datasheet.rst is the IP's datasheet, with its plots in doc/plots and its table of characteristics in doc/characteristics.rst. After a whole sign-off run, the plots and the table are made again by

```
bash scripts/setup.sh && make plots VALUES=build/signoff/hrd/spec/values.csv
```

which copies the run's spec values into doc/records and writes both (scripts/datasheet_plots.py, with the matplotlib that scripts/setup.sh installs). `make records` remakes the model's records in doc/records first. doc/design_review.rst keeps the review of the plan, doc/failures.rst the design failures met on the way, doc/benches.rst the benches and their methods, doc/corners.rst the runs at crossed corners, and doc/timing.rst the measured run times.
