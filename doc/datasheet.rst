arowana-demod datasheet
=======================

arowana-demod is a harmonic-rejection synchronous demodulator for one winding of a resolver, built on SKY130 at 1.8 V. It turns the winding's 10 kHz carrier into a differential baseband voltage with a conversion gain of 6 dB, and rejects the carrier's third and fifth harmonics by more than 50 dB without trim (at least 53.0 and 57.2 dB over the corners and mismatch draws of the sign-off run named under Electrical characteristics, schematic blocks and extracted core). Its output offset stays below 1.2 mV, 0.3 % of the full-scale output, over the same corners and draws. Two such channels form the quadrature pair hrd_pair, whose gains match within 0.16 % and whose angle error, offsets included, stays below 11 arcmin over ten draws at tt. Three current-commutating sub-mixers are switched by square waves at 0, 45 and 90 degrees of the carrier, and their currents are summed with weights of 5, 7 and 5 unit devices. The weighted local oscillator is then a three-level staircase, whose (8n-5)th and (8n-3)th harmonics cancel, so winding distortion and inverter noise at those harmonics do not fold into the angle. A sequencer in synthesised logic derives the three phases from an 80 kHz clock and holds them static in a test mode, in which a production tester reads the ratio of the path gains from DC inputs.

Block diagram
-------------

::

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

hrd_gm is a source-degenerated PMOS transconductor array, whose input common mode sits near 0.4 V. Each of its three pairs drives one NMOS switching quad (hrd_quad), and the quads' outputs meet at the summing nodes sump and sumn. hrd_bias sinks the transconductors' DC current at the summing nodes and holds their common mode at 0.30 V with a slow servo, so the quads stay fully on and every device saturated. Its two sink arrays and the two halves of the servo's trim leg are swapped between sump and sumn every half carrier period by four switches, driven by chop and chopb with lo1's timing, so their mismatch and flicker noise reach the output at the carrier and its odd harmonics, where the carrier-period mean removes them. hrd_tia is a fully differential folded-cascode OTA with resistive-sense common-mode feedback, which acts as the summing transimpedance stage with Rf of 270 kOhm and Cf of 56 pF in each half. Rf is drawn from 2.85 um resistor units and the OTA's input pair and current sources are sized for matching, because each Rf carries the summing nodes' DC current at all times and the OTA's offset reaches the output at a noise gain near 1.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - analog blocks and sequencer
   * - inp, inn
     - input
     - 0.4 V common mode, 200 mV peak differential
     - resolver winding
   * - outp, outn
     - output
     - 0.9 V common mode
     - differential baseband output, for a load of 0 to 5 pF each
   * - vcm
     - input
     - 0.9 V through up to 10 kOhm
     - output common-mode reference
   * - iref
     - input
     - 10 uA into the pin
     - bias reference current
   * - clk
     - input
     - 80 kHz, CMOS levels, edges of 5 ns or faster
     - sequencer clock, eight periods a carrier period
   * - rst_n
     - input
     - CMOS levels, active low, asynchronous
     - sequencer reset
   * - test_en
     - input
     - CMOS levels, active high
     - test mode
   * - test_sel0, test_sel1
     - input
     - CMOS levels
     - path selected in test mode

Operating conditions
--------------------

The characteristics below hold at the three corners of the sign-off, typical (tt, 1.8 V, 27 C), slow and cold (ss, 1.62 V, -40 C, high resistance and capacitance) and fast and hot (ff, 1.98 V, 125 C, low resistance and capacitance), with the resolver model of the benches: 100 Ohm and 1.5 mH in each leg, 4.7 kOhm of loss and 100 pF of winding capacitance. Ten crossed corners were run once outside CI and are described in the corner report.

Electrical characteristics
--------------------------

The table below is written from the spec values of `signoff run signoff/hrd.toml` in .ci/run on a fresh clone of commit ec7590e (1531 s and 10182 CPU seconds on 8 cores, SIGNOFF PASS on all four configurations), kept in doc/records/signoff_values.csv. In every channel row the core is Magic's extraction of its layout with its capacitances, and hrd_bias, hrd_tia, hrd_decap and the sequencer are schematics with estimated wire loads. Least and greatest are taken over the three corners and, where a row has samples, over ten fixed-seed mismatch draws, each at every corner of the row. Typical is the value at tt without mismatch, where the row has one. Figures from the model say so in the last column.

.. include:: characteristics.rst

Conversion gain is the differential DC output over the input's peak amplitude. Rejection is the ratio of the demodulated output for the fundamental to that for the harmonic, each taken as the magnitude over two input phases 90 degrees apart.

.. image:: plots/gain_corners.png

Rejection against harmonic order
--------------------------------

The staircase passes the 7th, 9th and 15th harmonics with the gain of a square wave at that order (about 1/7, 1/9 and 1/15 of the fundamental) and rejects the 3rd, 5th, 11th and 13th. Even harmonics are rejected by the quads' symmetry. The bars come from the real-number model at tt, with its transconductances, transimpedance and pole taken from the block decks of the model bench (`make records`). The points are the transistor channel's 3rd and 5th harmonic rejection over the corners and mismatch draws of the sign-off run.

.. image:: plots/rejection_orders.png

The model's records are kept in doc/records. model_records.txt gives the rejection at each order, a full electrical turn of the resolver at 50 Hz with 5 % third and 3 % fifth harmonic in the winding, the output ripple and the settling.

Output ripple and settling
--------------------------

The summing stage's pole lies near 10.5 kHz, so the demodulated output carries a ripple at twice the carrier. At a full-scale envelope the model at tt gives a ripple of about 0.37 V peak to peak about a mean of 0.40 V, with 0.18 V at twice the carrier. On the transistors the output peaks over the fundamental segments of the hr bench stay between 0.591 and 1.216 V over the corners and samples (rows out_high and out_low), the commutated sinks' square wave included. The following ADC must average over a carrier period or filter the ripple. After a full-scale reversal of the envelope the carrier-period mean of the model at tt settles within about 0.15 ms (doc/records/model_step.csv, `make records`). The error 1 ms after the step on the transistors is the settling row of the table.

.. image:: plots/settling.png

Output offset
-------------

The zero-input output offset is the mean of the differential output over a carrier period with the winding at its common mode. Over ten fixed-seed mismatch draws, each at the three corners (hr bench, in the sign-off run named above, schematic blocks and extracted core), it lay between -1.20 and +0.60 mV. The full-scale output is the gain of 2.00 times the 200 mV peak input, 0.40 V, so the worst draw is 0.30 % of full scale. An angle computed as atan2(sin, cos) from two channels moves by up to x/100 rad for an offset of x % of full scale, so the worst draw is worth 0.17 degree (10.3 arcmin). Before the core's strings and tails were enlarged, the same seeds gave -0.68 to +0.31 mV (CI run of commit d228bfa), because every mismatch draw falls on other devices when the netlist changes. Before the sinks were commutated, the zero-input segments of the same bench's runs in the sign-off of the earlier design (schematic blocks, extracted core) gave -12.6 to +9.1 mV.

What remains comes after the commutator: each Rf carries (0.9 - 0.3) V / Rf at all times, so the mismatch of the two Rf (0.035 % sigma between the halves) gives about 0.2 mV sigma, and the OTA's own offset, 0.34 mV sigma referred to its input, appears at the output at a noise gain near 1. Both sigmas come from 30 samples at tt of a testbench of hrd_tia alone with ideal, equal sinks (schematic), which is not part of CI. The commutated sinks' mismatch current becomes a square wave at the carrier, of about the size of the old offset (an estimate from those figures, not measured apart), which the carrier-period mean removes and which rows out_high and out_low bound with the rest of the ripple. In test mode chop is held static, and the tester's two opposite DC inputs cancel the offset.

Noise
-----

ngspice has no periodic noise analysis, so the input noise is an estimate from .noise with each of the eight switch states frozen, chop with lo1. Sources that reach the summing nodes directly (hrd_tia, the servo and mirrors of hrd_bias) are taken at 1 kHz. Sources that reach them through a square wave, the core's transconductor units, tails and strings ahead of the quads and the summing-node sinks and trim units behind the sink commutator, are taken at the carrier's odd harmonics up to the 15th, weighted by the square wave's coefficients 8/(n pi)^2 and referred to 1 kHz through the summing stage's own gain, with the remainder of the series at the 15th harmonic's density. The estimate is the rms over the states, divided by the demodulated gain of the frozen states. It is 577 nV/rtHz at tt, 587 at ss_cold and 570 at ff_hot (schematic blocks, extracted core, in the sign-off run named above), far above the 80 nV/rtHz stretch row. Before the sinks were commutated the same method gave 887, 951 and 829 nV/rtHz (CI run of commit 3a19feb, schematic blocks and extracted core).

The sinks still hold 80 % of the output noise power at tt, against 16 % for the core's transconductor units and 3 % for its strings. Commutation moved their flicker noise, about half of their noise before, to the carrier and its odd harmonics, where the period mean removes it, and what remains is their thermal noise, folded down from the harmonics. With every source taken at 1 kHz, as if nothing were commutated, the same runs give 882, 950 and 825 nV/rtHz. Lower sink gm needs more headroom than the 0.30 V summing nodes leave, so the stretch row stays out of reach with this architecture.

Test mode
---------

With test_en high the counter's phases are replaced by static levels. Every lo line is high, and lob is low for the selected path and high for the others, so the selected quad passes its currents straight and the two others conduct both ways and cancel.

.. list-table::
   :header-rows: 1

   * - test_sel1, test_sel0
     - Path
     - Output for a DC input
   * - 0, 0
     - a (0 degrees, 5 units)
     - outer path's test-mode gain
   * - 0, 1
     - b (45 degrees, 7 units)
     - middle path's test-mode gain, 7/5 of the outer one by design
   * - 1, 0
     - c (90 degrees, 5 units)
     - outer path's test-mode gain
   * - 1, 1
     - none
     - output offset only

The two quads that conduct both ways also connect sump to sumn through their switches, so each path's test-mode gain is lower than its gain in operation by the same factor, and only the ratio stands for the weights.

In test mode chop is held low, so the sinks stay on fixed summing nodes and their offset is cancelled by the two inputs below. A tester applies two opposite DC inputs (0.4 V +- 0.1 V) to each path and takes the middle-to-outer ratio of the output differences, which the specification holds to 1.414 within 2 % at typical (1.38572 to 1.44228). The weights are 7 : 5 by construction, so the ratio is 1.3976 at tt without mismatch (testmode bench, sign-off run named above, schematic blocks and extracted core).

The unselected quads cancel their currents only as well as their switches' conductances match, so the switches are W 1.68 and L 7, about four times the matching of the minimum device at the same Ron. Ten fixed-seed draws at tt (row test_ratio_samples, same run) gave 1.3950 to 1.4013 over both outer paths, with a mean of 1.3974 and a sigma of 0.0017 (0.12 %) over the 20 values. Before the switches and the degeneration resistors were enlarged, ten samples of the same bench at tt (`make records` on commit 3a19feb, schematic blocks and extracted core) gave 1.3833 to 1.4121, with 2 of 20 values below the window. A production tester can use the specification's window as its limits: the lower limit lies 6.9 sigma below the mean and the upper limit 26 sigma above it. For a normal spread that loses far under 1 ppm of good parts, though a sigma from 20 values is itself uncertain by about 16 %, and even at 5.8 sigma the loss would stay under 0.01 ppm.

.. image:: plots/testmode_ratio.png

Sequencer
---------

A four-stage Johnson counter advances on each rising clock edge, so each lo line is a square wave at a eighth of the clock, with lo0 leading lo1 and lo1 leading lo2 by one clock period (45 degrees of the carrier). lob is the complement of lo outside test mode. Any of the eight illegal counter states returns to 0000 on the next clock. After rst_n is released, lo1 first rises on the second rising clock edge, and the output is positive for an input in phase with lo1. Each lo and lob line carries two quad switch gates of 92 fF and its wire, about 0.233 pF, and has a sky130_fd_sc_hd__buf_4 driver, rated for 0.259 pF at ss_n40C_1v60, and a clkbuf_2 sharpens the clock ahead of the counter. chop follows lo1 and chopb is its complement, each with a buf_2 driver of its own for the commutator's two gates, so lo1 carries the same load as lo0 and lo2. The pair's sequencer (hrd_seq_pair) has the same counter and clock buffer and gives each channel its own six lo drivers and two chop drivers. In reset and in test mode chop is low and chopb high.

Both sequencers were taken through the stock OpenROAD flow for sky130hd and timed on the routed layout with a 5 % derate, each lo and lob line loaded with 0.233 pF and each chop line with 85 fF (flow and flow_pair benches, in the sign-off run named above). Their timing to the lo lines does not limit the channel, because the carrier phase moves by only 0.01 degree for each 2.8 ns of delay, and the same delay reaches all three paths and both channels.

.. list-table::
   :header-rows: 1

   * - Figure
     - hrd_seq
     - hrd_seq_pair
   * - Clock to lo, ss_n40C_1v60
     - 3.49 ns
     - 3.70 ns
   * - Clock to lo, ff_n40C_1v95
     - 0.74 ns
     - 0.76 ns
   * - Worst skew of chop or chopb to lo1, ss_n40C_1v60 and ff_n40C_1v95
     - 0.24 ns and 0.09 ns
     - 0.19 ns and 0.09 ns
   * - Worst skew of a cos line to its sin line, ss_n40C_1v60 and ff_n40C_1v95
     - 
     - 1.7 ps and 0.4 ps
   * - Worst slack at the slow corner (hold)
     - 0.82 ns
     - 0.79 ns
   * - Worst slack at the fast corner (hold)
     - 0.27 ns
     - 0.27 ns
   * - Routing, DRC, antenna, slew and capacitance violations
     - 0
     - 0
   * - Cells, excluding taps
     - 43 (359 um2)
     - 51 (414 um2)

The self-checking testbench checked the Johnson sequence, its 45 degree spacing, chop and chopb against lo1 in every state and static in reset and test mode, recovery from all eight illegal states within four clocks, the four test-mode selects and the sign of the demodulated output through the model, with no failure. The reset test released rst_n at twelve clock phases on the RTL and on the synthesised gates and saw no unknown or floating output, chop and chopb included. The pair's testbench compared all eight cos lines with their sin lines after every clock edge, in the sequence, in test mode and in reset, on the RTL and on the gates, and its reset test counted the sixteen lines, with no failure.

Quadrature pair
---------------

hrd_pair holds two channels, sin and cos, for the resolver's two secondary windings, and its output is the angle that the customer's chip computes as atan2(sin, cos). Both windings carry the same carrier, so one Johnson counter serves both channels, and each channel has its own six lo drivers and two chop drivers, so each core sees the same drive as the single channel. The two cores are drawn as one cell, hrd_pair_core, mirrored about its centre line. One iref pin takes 10 uA into an NMOS diode, and hrd_iref, a cascoded PMOS mirror, sources 10 uA into each channel's hrd_bias. vcm, clk, rst_n and the test pins are shared, so test mode selects the same path in both channels and a tester reads both channels' ratios at once.

::

  sinp, sinn --> [ hrd_pair_core: xsin ] --> hrd_bias, hrd_tia (sin) --> sin_outp, sin_outn
                          ^ sin lo, lob        ^ sin chop, chopb
  clk, rst_n,             |                    |
  test_en,  ---> hrd_seq_pair (one counter, each channel's own drivers)
  test_sel[1:0]           |                    |
                          v cos lo, lob        v cos chop, chopb
  cosp, cosn --> [ hrd_pair_core: xcos ] --> hrd_bias, hrd_tia (cos) --> cos_outp, cos_outn
  iref --------> hrd_iref (NMOS diode, cascoded PMOS mirror) --> each hrd_bias's iref
  vcm, vdd, vss  shared

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - both channels and the sequencer
   * - sinp, sinn, cosp, cosn
     - input
     - 0.4 V common mode, 200 mV peak differential each
     - the resolver's sin and cos windings
   * - sin_outp, sin_outn, cos_outp, cos_outn
     - output
     - 0.9 V common mode
     - the two baseband outputs, 0 to 5 pF each
   * - vcm, iref, clk, rst_n, test_en, test_sel0, test_sel1
     - input
     - as for one channel
     - shared by both channels

A channel's gain is 0.527 Gm Rf, and Gm is set mostly by the degeneration strings, so each gain is a ratio of two res_high_po values and the two gains differ by the random mismatch of those resistors and of the tails that bias the units. The strings are 1.41 by 225.45 um units and the tails and reference diodes W 10 and L 8, so one channel's gain spreads with a sigma of 0.061 % over 30 draws at tt (gain bench, `signoff sim`, schematic blocks and extracted core), against 0.118 % before, and two channels differ by about 0.09 % sigma. At the worst angle the two offsets move the angle by sqrt(os^2 + oc^2) over the full-scale output, and a gain mismatch y by up to y/2 radians.

The pair bench drives the sin winding with 200 mV times sin(theta) and the cos winding with 200 mV times cos(theta) at eight rotor angles 45 degrees apart, each for 0.2 ms of one run, and takes the angle from each segment's last carrier-period mean, offsets included (Benches). The figures below come from `signoff run signoff/hrd_pair.toml` in the CI run named under Electrical characteristics, ten fixed-seed mismatch draws at tt and the nominal pair at ss_cold and ff_hot (schematic bias, TIA and sequencer buffers, the pair cell extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - Ten draws at tt
     - Nominal at ss_cold, ff_hot
     - Row
   * - Gain match, sin gain over cos gain less one
     - -0.120 to +0.153 %, sigma 0.084 %
     - 0.013, 0.000 %
     - at most 0.3 %
   * - Angle error, worst of eight angles
     - 2.4 to 10.3 arcmin
     - 2.66, 0.18 arcmin
     - at most 30 arcmin
   * - Crosstalk, the other winding at full scale, worse direction
     - 126.4 to 144.4 dB below
     - 160.6, 196.9 dB below
     - at least 60 dB
   * - Output offset, each channel
     - -0.64 to +1.20 mV
     - below 0.25 mV
     - at most 2 mV (channel's offset row)
   * - Conversion gain, each channel
     - 2.0004 to 2.0050 V/V
     - 2.018, 1.954 V/V
     -
   * - Test-mode ratio, both channels, both outer paths
     - 
     - 1.3976 at tt
     - 1.38572 to 1.44228

The nominal figures are mostly the method's own error. With two identical channels the period mean that ends each segment still holds a little of the settling from the segment before: the pair's model with two identical channels reads 0.56 arcmin and 0.003 % of gain match at tt (model/hrd_pair_run.sv with nominal parameters under the pair bench's stimulus, run once outside CI), and the transistor pair 2.7 arcmin at ss_cold, where the summing stage's pole lies lower. The crosstalk comes from what the channels share in the simulation, the supply through its bond, vcm, iref and the sequencer, and from the capacitance between the two cores' wires in the drawn cell. Coupling through the substrate is not modelled. hrd_iref keeps at least 72 mV of headroom over its devices' saturation at ss_cold and sources 9.7 to 10.0 uA into each channel over the corners (pair_iref bench, row pair_iref_margin).

.. image:: plots/pair_angle.png

The records in doc/records (`make pair-records`) take the pair's model, each channel's transconductances from the drawn pair cell and its summing stage from the channel's deck, scale each channel's gain and set its offset to those of each of the ten draws above, and turn the rotor through a whole electrical turn at 50 Hz and at 1 kHz with 5 % third and 3 % fifth harmonic in both windings. pair_records.txt gives, for each draw and rate, the worst angle error of the carrier-period means, the mean error (the lag that the summing stage's pole gives a rotating angle) and the worst error about that lag, each against the 30 arcmin row, and the plot above draws the 50 Hz turns about their lag with the transistor pair's static angles. At 50 Hz the worst error over the ten draws is 24.5 arcmin, of which 13.1 arcmin is the lag, and 11.4 arcmin about the lag. At 1 kHz the lag is 4.25 degrees and the period means scatter by up to 54 arcmin about it, so the records list that rate as missed against the row, which holds for static angles. A carrier period then spans 36 degrees of rotation, and a system that tracks such a rate must take out the lag and filter the output more finely than a period mean.

Layout
------

The core (hrd_gm and the three quads) is drawn by a Magic Tcl script in common centroid. The 34 transconductor units of two fingers lie in one row with a dummy at each end, each path centred on the row and each side within a tenth of a pitch of it. Every unit's tail lies in its column, the tails of even and odd columns in two rows because a tail of L 8 is wider than the units' pitch. The 19 string resistors of 1.41 by 225.45 um lie across the array, interdigitated about its centre with dummies at both ends, and the ten reference diodes lie in one row beneath them. The quads' switches of W 1.68 and L 7 are mirrored about the summing buses. The core measures 241.5 by 147.6 um (35641 um2). In `signoff run signoff/hrd_core.toml` of the same CI run it passed the kit's KLayout DRC deck and Magic's full rules, matched its schematic in LVS, and met the centroid row, which reads every path's and side's centroid from the layout's own extraction: paths and strings centred, sides within 0.1 pitch. The planted swap of two units of different paths, which LVS passes, failed that row.

.. image:: hrd_core_layout.png

The pair cell hrd_pair_core places two drawn cores mirrored about its centre line and routes each route once for the sin core and mirrored for the cos core, with every lo line dropping to the cell's edge on metal 3 at the same length (layout/hrd_pair_core.tcl). It measures 497.4 by 154.2 um (76700 um2) and its extraction holds 310 devices, twice the core's 155. In `signoff run signoff/hrd_pair_core.toml` of the same CI run it passed both DRC decks and LVS, and its extraction with wire resistance gave a sin over cos transconductance ratio of 1 to six digits at the three corners, every quad passing straight. That row sees only what the drawn cell adds, because no gradient is simulated. Mirroring makes the two cores and their routes alike, and a gradient along the centre line moves both alike, but a gradient across it still moves the two cores' strings apart by its slope times the distance between the cores' centres. The planted fault, the cos core's lo lines drawn without the mirror, failed LVS.

.. image:: hrd_pair_core_layout.png

