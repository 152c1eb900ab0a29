arowana-demod datasheet
=======================

arowana-demod is a harmonic-rejection synchronous demodulator for one winding of a resolver, built on SKY130 at 1.8 V. It turns the winding's 10 kHz carrier into a differential baseband voltage with a conversion gain of 6 dB, and rejects the carrier's third and fifth harmonics by more than 50 dB without trim (at least 52.4 and 56.8 dB over the corners and mismatch samples of the sign-off run named under Electrical characteristics, schematic blocks and extracted core). Three current-commutating sub-mixers are switched by square waves at 0, 45 and 90 degrees of the carrier, and their currents are summed with weights of 5, 7 and 5 unit devices. The weighted local oscillator is then a three-level staircase, whose (8n-5)th and (8n-3)th harmonics cancel, so winding distortion and inverter noise at those harmonics do not fold into the angle. A sequencer in synthesised logic derives the three phases from an 80 kHz clock and holds them static in a test mode, in which a production tester reads each path's gain from a DC input.

Block diagram
-------------

::

                 +------------------------------ hrd_core ------------------------+
  inp, inn ----->| hrd_gm  5 | 7 | 5 units --> hrd_quad x3 ------------------------|--> sump, sumn
                 +------------------------------------------^---------------------+       |
  clk, rst_n,                                               | lo[2:0], lob[2:0]          v
  test_en, ----> hrd_seq (Johnson counter, test mode)                        +--------------------+
  test_sel[1:0]                                                              | hrd_tia            |
                                                                             | FC OTA, CMFB,      |--> outp, outn
  iref --------> hrd_bias (mirrors, summing-node sinks, trim servo) -------->| Rf || Cf per half  |
  vcm ---------------------------------------------------------------------->|                    |
  vdd, vss ----> hrd_decap (200 pF)                                          +--------------------+

hrd_gm is a source-degenerated PMOS transconductor array, whose input common mode sits near 0.4 V. Each of its three pairs drives one NMOS switching quad (hrd_quad), and the quads' outputs meet at the summing nodes sump and sumn. hrd_bias sinks the transconductors' DC current at the summing nodes and holds their common mode at 0.30 V with a slow servo, so the quads stay fully on and every device saturated. hrd_tia is a fully differential folded-cascode OTA with resistive-sense common-mode feedback, which acts as the summing transimpedance stage with Rf of 270 kOhm and Cf of 56 pF in each half.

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
     - differential baseband output, for a load of up to 5 pF each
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

The characteristics below hold at the three corners of the sign-off, typical (tt, 1.8 V, 27 C), slow and cold (ss, 1.62 V, -40 C, high resistance and capacitance) and fast and hot (ff, 1.98 V, 125 C, low resistance and capacitance), with the resolver model of the benches: 100 Ohm and 1.5 mH in each leg, 4.7 kOhm of loss and 100 pF of winding capacitance. Eight crossed corners were run once outside CI and are described in the corner report.

Electrical characteristics
--------------------------

The table below is written from the spec values of `signoff run signoff/hrd.toml` in .ci/run on a fresh clone of commit 3a19feb (1199 s on 8 cores, SIGNOFF PASS), kept in doc/records/signoff_values.csv. In every channel row the core is Magic's extraction of its layout with its capacitances, and hrd_bias, hrd_tia, hrd_decap and the sequencer are schematics with estimated wire loads. Least and greatest are taken over the three corners and, where a row has samples, over ten fixed-seed mismatch samples at each corner. Typical is the value at tt without mismatch, where the row has one. Figures from the model say so in the last column.

.. include:: characteristics.rst

Conversion gain is the differential DC output over the input's peak amplitude. Rejection is the ratio of the demodulated output for the fundamental to that for the harmonic, each taken as the magnitude over two input phases 90 degrees apart.

.. image:: plots/gain_corners.png

Rejection against harmonic order
--------------------------------

The staircase passes the 7th, 9th and 15th harmonics with the gain of a square wave at that order (about 1/7, 1/9 and 1/15 of the fundamental) and rejects the 3rd, 5th, 11th and 13th. Even harmonics are rejected by the quads' symmetry. The bars come from the real-number model at tt, with its transconductances, transimpedance and pole taken from the block decks of the model bench (`make records`). The points are the transistor channel's 3rd and 5th harmonic rejection over the corners and mismatch samples of the sign-off run.

.. image:: plots/rejection_orders.png

The model's records are kept in doc/records. model_records.txt gives the rejection at each order, a full electrical turn of the resolver at 50 Hz with 5 % third and 3 % fifth harmonic in the winding, the output ripple and the settling.

Output ripple and settling
--------------------------

The summing stage's pole lies near 10.5 kHz, so the demodulated output carries a ripple at twice the carrier. At a full-scale envelope the model at tt gives a ripple of about 0.37 V peak to peak about a mean of 0.40 V, with 0.18 V at twice the carrier. On the transistors the output peaks over the fundamental segments of the hr bench stay between 0.580 and 1.205 V over the corners and samples (rows out_high and out_low). The following ADC must average over a carrier period or filter the ripple. After a full-scale reversal of the envelope the carrier-period mean of the model at tt settles within about 0.15 ms (doc/records/model_step.csv, `make records`). The error 1 ms after the step on the transistors is the settling row of the table.

.. image:: plots/settling.png

Noise
-----

ngspice has no periodic noise analysis, so the input noise is an estimate from .noise with each of the eight switch states frozen. Sources after the quads (summing-node sinks, servo, TIA) are taken at 1 kHz. Sources ahead of the quads (transconductor units, tails and strings) reach baseband only through their path's square wave, so each is taken at the carrier's odd harmonics up to the 15th, weighted by the square wave's coefficients 8/(n pi)^2 and referred to 1 kHz through the summing stage's own gain, with the remainder of the series at the 15th harmonic's density. The estimate is the rms over the states, divided by the demodulated gain of the frozen states. It is 887 nV/rtHz at tt, 951 at ss_cold and 829 at ff_hot (schematic blocks, extracted core, in the sign-off run named above), far above the 80 nV/rtHz stretch row. With every source taken at 1 kHz, the older method, the same runs give 1027, 1106 and 953 nV/rtHz. The summing-node sinks in hrd_bias set the noise, with 88 % of the output noise power at tt, against 10 % for the core's transconductor units and 1 % for its strings. Their flicker and thermal noise are about equal, because the sinks' gm is many times the core's transconductance.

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
     - outer path's gain
   * - 0, 1
     - b (45 degrees, 7 units)
     - middle path's gain, 1.414 times the outer one
   * - 1, 0
     - c (90 degrees, 5 units)
     - outer path's gain
   * - 1, 1
     - none
     - output offset only

A tester applies two opposite DC inputs (0.4 V +- 0.1 V) to each path and takes the middle-to-outer ratio of the output differences, which the specification holds to 1.414 within 2 % at typical. Under mismatch the ratio spreads. Without mismatch the ratio is 1.3975 at tt (transistors, sign-off run). Ten fixed-seed samples at tt of the channel's test-mode bench (`make records`, schematic blocks and extracted core, doc/records/testmode_samples.csv) gave 1.3833 to 1.4121 over both outer paths, and 2 of the 20 values fall below the lower limit of 1.38572. The tester's limits must allow for that spread, or the yield loss must be accepted.

.. image:: plots/testmode_ratio.png

Sequencer
---------

A four-stage Johnson counter advances on each rising clock edge, so each lo line is a square wave at a eighth of the clock, with lo0 leading lo1 and lo1 leading lo2 by one clock period (45 degrees of the carrier). lob is the complement of lo outside test mode. Any of the eight illegal counter states returns to 0000 on the next clock. After rst_n is released, lo1 first rises on the second rising clock edge, and the output is positive for an input in phase with lo1. Each lo line has a sky130_fd_sc_hd__buf_2 driver, and a clkbuf_2 sharpens the clock ahead of the counter.

The sequencer was taken through the stock OpenROAD flow for sky130hd and timed on the routed layout with a 5 % derate (flow bench, in the sign-off run named above). Its timing to the lo lines does not limit the channel, because the carrier phase moves by only 0.01 degree for each 2.8 ns of delay, and the same delay reaches all three paths.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Clock to lo, ss_n40C_1v60, 62 fF load
     - 2.92 ns
   * - Clock to lo, ff_n40C_1v95
     - 0.67 ns
   * - Worst slack at the slow corner (hold)
     - 0.80 ns
   * - Worst slack at the fast corner (hold)
     - 0.26 ns
   * - Setup slack at 80 kHz
     - above 12 us at both corners
   * - Routing, DRC and antenna violations
     - 0
   * - Cells, excluding taps
     - 41 (330 um2) on a 50 x 50 um die

The self-checking testbench checked the Johnson sequence, its 45 degree spacing, recovery from all eight illegal states within four clocks, the four test-mode selects and the sign of the demodulated output through the model, with no failure. The reset test released rst_n at twelve clock phases on the RTL and on the synthesised gates and saw no unknown or floating output.

Layout
------

The core (hrd_gm and the three quads) is drawn by a Magic Tcl script in common centroid. The 34 transconductor units of two fingers lie in one row with a dummy at each end and every unit's tail in its column, each path centred on the row and each side within a tenth of a pitch of it. The 19 string resistors lie across the array with dummies at both ends, and the quads are mirrored about the summing buses. The core measures 184.5 by 95 um. In `signoff run signoff/hrd_core.toml` of the same CI run it passed the kit's KLayout DRC deck and Magic's full rules, and matched its schematic in LVS.

.. image:: hrd_core_layout.png
