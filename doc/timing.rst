Run times
=========

Sequencer forms
---------------

The channel benches run the sequencer in one of two forms. Both have the kit clock buffer (sky130_fd_sc_hd__clkbuf_2), the six lo drivers (sky130_fd_sc_hd__buf_4) and the two chop drivers (sky130_fd_sc_hd__buf_2) as transistors, with the instances and junction areas of the synthesised netlist, so the quads and the sink commutator see the same gate drive in either form.

.. list-table::
   :header-rows: 1

   * - Form
     - Netlist
     - Benches
   * - transistors
     - build/seq/hrd_seq.spice, the whole synthesised sequencer
     - function at tt, testmode, loops
   * - co-simulated
     - build/seq/hrd_seq_cosim.spice, the kit buffers around rtl/hrd_seq_logic.sv compiled by Icarus and run in d_cosim
     - function at ss_cold and ff_hot, gain, hr, psrr, startup, model

The pair's sequencer has the same two forms (build/seq/hrd_seq_pair.spice and build/seq/hrd_seq_pair_cosim.spice), whose one d_cosim block feeds both channels' drivers. The pair bench and the model bench's pair gain deck run the co-simulated form, and pair_testmode and pair_iref hold the transistor form in reset at their operating points. In scratch decks at tt, with two quad gates' worth of capacitance on each lo line, both forms raised lo0, lo1 and lo2 first at 56.25, 68.75 and 81.25 us after a release at 50 us, chop with lo1, and every cos line stayed within 1e-13 V of its sin line. The transistor form took 58 s for 0.28 ms and the co-simulated form 5 s.

The flip-flops' internal nodes set the step count of a run with the transistor sequencer. Its transient decks include benches/clock_points.spice, which puts a time point every 0.5 ns across each clock edge and for 2 ns after it, and sets chgtol=1e-16, for the reasons given in Design failures, under Sequencer miscounted in the channel. The co-simulated form needs neither. testmode and loops run only operating points and AC analyses, where the sequencer costs little, and d_cosim gives no output at an operating point, so they keep the transistor form. The noise bench drives the quads from DC sources and has no sequencer.

Three details of the co-simulated form matter for its speed and its results:

- ngspice lowers trtol from 7 to 1 wherever an XSPICE device is present. spice/hrd_channel_cosim.spice sets xtrtol=7, which keeps the truncation control of the transistor-level runs. A copy of the gain bench took 115 s at tt with trtol=1 and 65 s with xtrtol=7, for the same figures to four digits.
- d_cosim holds its outputs at 0 through the operating point, before Icarus has run. rtl/hrd_seq_cosim.sv therefore sends lob out inverted and its bridge inverts it back, so lob is high at the operating point, as in reset.
- Icarus cannot start a second simulation in the ngspice process that ran the first, and a deck that resets and runs again hangs. The psrr bench is therefore a command, benches/psrr_pair.py, which runs the quiet and the rippled deck of one sample as two ngspice processes on the same header, netlist and seed. For tt sample 1 the two operating points agreed in all 217 node voltages. The startup bench (benches/startup_pair.py) runs its reference and its power-up the same way.

The startup bench ran the transistor sequencer until its three runs, which signoff starts only after every psrr sample, set the end of CI (about 385 s each). It now co-simulates the logic, and takes about 75 s at tt. At tt the transistor form gave settle_err_pct = 3.0e-6 % and the co-simulated form 1.6e-3 %, with the same reference gain (1.9775) and output and summing-node levels at 1 ms (schematic blocks, extracted core, `signoff sim` at tt). The difference is a step of 16 ppm in the co-simulated output between 0.4 and 0.5 ms, which a reference run extended to 1 ms shows too, so the reference that ends at 0.4 ms misses it. Against the 1 % limit it is negligible. The power-up of the sequencer as transistors is no longer simulated in CI. The transistor sequencer still runs in the function, testmode and loops benches, and the reset test in Icarus covers its outputs after reset, on the RTL and on the synthesised gates.

Measured run times
------------------

The figures below come from one whole run of .ci/run in a fresh clone of commit ec7590e, with ../shared beside it and an empty HOME, on the 8-core machine with nothing else running. It took 1531 s of wall time and 10182 CPU seconds (9996 s user and 186 s system, from /usr/bin/time), so a machine with 2 cores would take about 85 minutes. `make test` runs signoff/hrd.toml with eight jobs and the three other configurations beside it with four jobs each, so up to twenty simulations share the eight cores at first, each with one ngspice thread. The core was Magic's extraction of layout/hrd_core.tcl, the pair's two cores the extraction of layout/hrd_pair_core.tcl, and the other blocks schematics. Each run's time is taken from the times of the files in its run folder, from its command line to its last file, and is a wall time on shared cores, which is up to twice a run's time alone: the hr run at tt without mismatch took 72 s alone (`signoff sim`) against 103 to 194 s here.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Sequencer
     - Simulated time
     - Runs
     - Time of one run
   * - hrd, function at tt
     - transistors
     - 2.57 ms
     - 1
     - 1148 s
   * - hrd, function at ss_cold and ff_hot
     - co-simulated
     - 2.57 ms
     - 2
     - 293 and 309 s
   * - hrd, hr
     - co-simulated
     - 1.57 ms
     - 30
     - 103 to 194 s, 145 s mean
   * - hrd, psrr
     - co-simulated
     - 2 x 0.27 ms
     - 30
     - 46 to 83 s, 68 s mean
   * - hrd, model
     - co-simulated, the model in Icarus
     - block decks, 2 x 0.52 ms (channel and pair)
     - 3
     - 94 to 96 s
   * - hrd, startup
     - co-simulated
     - 0.41 ms and 1.01 ms
     - 3
     - 69 to 71 s
   * - hrd, gain
     - co-simulated
     - 1.07 ms
     - 3
     - 59 to 74 s
   * - hrd, flow and flow_pair
     - the gate netlists in OpenROAD
     - place, route, DRC and timing
     - 1 each
     - 110 and 97 s
   * - hrd, loops, testmode, sat, noise
     - transistors, none for noise
     - AC, operating points, .noise
     - 21
     - 18 to 40 s
   * - hrd_pair, pair
     - co-simulated
     - 1.67 ms
     - 12 (10 draws at tt, ss_cold, ff_hot)
     - 249 to 383 s, 312 s mean
   * - hrd_pair, pair_testmode and pair_iref
     - transistors, held in reset
     - operating points
     - 4
     - 13 to 56 s
   * - hrd_core, core_dc and centroid
     - none
     - DC, Magic extraction
     - 6
     - 5 to 12 s
   * - hrd_pair_core, pair_core_dc
     - none
     - DC on the extraction with wire resistance
     - 3
     - 13 to 18 s

signoff/hrd.toml took 1297 s for its rows and 202 s for its three planted faults. The function run at tt set the end of its rows (1148 s), and the model, flows and short benches filled the cores around it. signoff/hrd_pair.toml ran beside it and took 1033 s for its rows and 80 s for its fault, whose catching row is an operating-point bench. signoff/hrd_core.toml and signoff/hrd_pair_core.toml ended about 2 and 6 minutes into the checks; the pair cell's extraction with wire resistance and its DRC are most of the latter.

Several choices pay for the pair's benches, which add twelve runs of two channels each:

- The function bench runs the co-simulated sequencer at ss_cold and ff_hot (benches/function_run.py), and keeps the whole sequencer as transistors at tt, where it shows the netlist counting. The transistor runs at ss_cold and ff_hot had taken about 13 minutes each.
- The lo and lob lines are driven by buf_4 rather than buf_6, whose sharper edges cost every co-simulated run about a tenth more time (Design failures, Pair sequencer's lines past the drivers' limits).
- The psrr runs end 0.1 ms sooner and the hr runs start their zero segment 0.1 ms sooner (Record lengths).
- The model bench compares the model with the transistors on runs of 0.52 ms, for the channel and for the pair, instead of the gain bench's 1.07 ms.
- The pair's planted fault is caught by its test-mode row, from operating points, instead of by rerunning the pair bench.
- The pair's rows are a configuration of their own, which `make test` runs beside the channel's, so that its long runs start at once instead of after every row of the channel.

A second whole run, on commit b6e3e67, which differs from ec7590e in documents, records and the pair-records target only, took 1516 s and 9940 CPU seconds and ended the same way. A whole CI run before the last four of these, on commit dc37b3e, took 2110 s and 13234 CPU seconds, with other work on the machine.

Without chgtol=1e-16 the function run at tt took 12.1 minutes against 16.7 with it and gave the same gain to six digits, so the charge tolerance costs about a third of each transistor-sequencer run. It is kept, because the sequencer once miscounted without it.

Earlier changes brought the CI time from 56 minutes to 20, before the pair: gain, hr and psrr co-simulate the sequencer's logic (hr at tt, 94 s against 495 s with the transistor sequencer), the input units of the drawn core are two fingers of 40 um instead of eight of 10 um (the extracted core costs 1.18 times the schematic's run time), the startup bench co-simulates the logic, and the function bench holds the +1 envelope for 0.5 ms instead of 1 ms.

Agreement of the two forms
--------------------------

Both forms were run at tt with no mismatch on copies of the gain and hr decks that differ only in the channel level and, for the transistor form, the clock points (schematic, `signoff sim`, one run each):

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Co-simulated
   * - gain.gain_db
     - 5.9275 dB
     - 5.9275 dB
   * - gain.vocm
     - 0.89979 V
     - 0.89979 V
   * - gain.power_mw
     - 0.35332 mW
     - 0.35331 mW
   * - hr.g1_vv
     - 1.9783
     - 1.9783
   * - hr.hr3_db
     - 54.042 dB
     - 54.037 dB
   * - hr.hr5_db
     - 58.568 dB
     - 58.640 dB
   * - lo1's first rise after the clock source's mid edge at 68.75 us
     - 0.89 ns
     - 3.55 ns

Both channel levels instantiate the analog part ahead of the sequencer, so a seed draws the same mismatch for the analog devices in either form. The output offsets at the operating point of samples 1 to 3 at tt (6.70, -31.75 and 11.52 mV) agreed to six digits, and two mismatch samples of the hr bench at tt gave:

.. list-table::
   :header-rows: 1

   * - Sample
     - Figure
     - Transistors
     - Co-simulated
   * - 1
     - hr3_db, hr5_db
     - 53.950, 58.765 dB
     - 53.988, 58.555 dB
   * - 2
     - hr3_db, hr5_db
     - 57.290, 62.019 dB
     - 57.347, 61.678 dB
   * - 1
     - out_max, out_min
     - 1.20328, 0.61549 V
     - 1.20327, 0.61550 V
   * - 2
     - out_max, out_min
     - 1.19958, 0.61571 V
     - 1.19957, 0.61571 V

g1_vv and vsum agreed to five digits in both samples. The hr run took 445 s for the two transistor-level samples side by side, against 148 s for the two co-simulated samples one after the other.

Both forms raise lo1 first on the second rising clock edge after rst_n is released, and its first fall comes 50 us later. The co-simulated edge is late by 2.7 ns, or 0.01 degree of the carrier, because the clock bridge sees the buffered clock cross its threshold only at the next time point. With trtol=1 it was 1.15 ns. Under mismatch at tt the co-simulated delay ranged from 1.5 to 5.1 ns and the transistor-level one from 0.97 to 1.06 ns. At ss_cold and ff_hot the printed lo1_delay_ns, taken from the clock's 0.8 V crossing, was 1.98 and 1.07 ns with transistors (function) against 3.54 and 3.73 ns co-simulated (gain). The gain, hr and function benches print the delay from the clock edge to lo1's first rise as lo1_delay_ns, and a run in which lo1 never rises is void.

Record lengths
--------------

The hr segments stay at 0.2 ms. Inside each segment the output settles from the instantaneous swing of the previous input, which is hundreds of millivolts even where its mean is a few hundred microvolts, and the period mean of a 3rd harmonic segment still moves by about 5 % over the last 20 us of the segment. Taking the period means earlier in the 0.2 ms segments of the nominal co-simulated run at tt gives:

.. list-table::
   :header-rows: 1

   * - End of the mean, after the segment's start
     - hr3_db
     - hr5_db
   * - 0.15 ms
     - 50.54
     - 55.82
   * - 0.16 ms
     - 52.16
     - 57.42
   * - 0.18 ms
     - 53.62
     - 58.44
   * - 0.19 ms
     - 53.89
     - 58.58
   * - 0.20 ms
     - 54.04
     - 58.64

Shorter segments would therefore lower both figures by 0.4 to 3.5 dB, and even at 0.2 ms the figures still rise by about 0.15 dB over the last 10 us, so the printed rejection is slightly pessimistic.

The hr bench's zero segment starts 0.1 ms after lo1 first rises, where it first started 0.2 ms after. In the 30 hr runs of the same CI run with the pair (commit dc37b3e), the zero-input period mean ending 0.1 ms sooner differed from the one that the bench then took by at most 0.47 uV of offset, and the summing nodes' mean not at all, so each hr run is now 0.1 ms shorter.

The psrr rms is taken over 100 us from tlo1 + 0.1 ms, which holds whole periods of the carrier (10 kHz), the clock (80 kHz) and the ripple (100 kHz), and each run ends at 0.269 ms. On two mismatch samples at tt and two at ss_cold of an earlier design, every 100 us window from tlo1 + 0.1 ms to tlo1 + 0.5 ms gave a figure within 0.5 dB of a 200 us window, and the window first sat at tlo1 + 0.2 ms with runs ending at 0.369 ms. Over the 30 sample runs of a whole CI run with the pair (commit dc37b3e, schematic blocks and extracted core), the window from tlo1 + 0.1 ms gave 72.32 to 78.65 dB and the window from tlo1 + 0.2 ms 72.29 to 78.55 dB, at most 0.29 dB apart in any run, so the runs now end 0.1 ms sooner, which takes about a quarter off the psrr bench's time. The margin to the row is at least 27 dB.

The function bench's +1 envelope and the startup bench's reference run both start from a converged operating point with the carrier at lo1's first rise, and need only reach their settled level. In the reference run of the startup bench at ff_hot (schematic core, before the records were cut) the period mean of the differential output was 0.38573 V for the period ending at 0.2 ms, 0.388733 V at 0.3 ms, and 0.3887344 V at 0.4 ms, 0.5 ms and 1 ms alike, so the output is settled to a few ppm by 0.3 ms. The function bench therefore reverses the envelope 0.5 ms after lo1 first rises and holds -1 for the 2 ms that the settling figure needs, and the startup reference's last period ends at 0.4 ms.
