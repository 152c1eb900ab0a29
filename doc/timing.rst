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
     - function, testmode, loops
   * - co-simulated
     - build/seq/hrd_seq_cosim.spice, the kit buffers around rtl/hrd_seq_logic.sv compiled by Icarus and run in d_cosim
     - gain, hr, psrr, startup, model

The pair's sequencer has the same two forms (build/seq/hrd_seq_pair.spice and build/seq/hrd_seq_pair_cosim.spice), whose one d_cosim block feeds both channels' drivers. No bench runs them yet. In scratch decks at tt, with two quad gates' worth of capacitance on each lo line, both forms raised lo0, lo1 and lo2 first at 56.25, 68.75 and 81.25 us after a release at 50 us, chop with lo1, and every cos line stayed within 1e-13 V of its sin line. The transistor form took 58 s for 0.28 ms and the co-simulated form 5 s.

The flip-flops' internal nodes set the step count of a run with the transistor sequencer. Its transient decks include benches/clock_points.spice, which puts a time point every 0.5 ns across each clock edge and for 2 ns after it, and sets chgtol=1e-16, for the reasons given in Design failures, under Sequencer miscounted in the channel. The co-simulated form needs neither. testmode and loops run only operating points and AC analyses, where the sequencer costs little, and d_cosim gives no output at an operating point, so they keep the transistor form. The noise bench drives the quads from DC sources and has no sequencer.

Three details of the co-simulated form matter for its speed and its results:

- ngspice lowers trtol from 7 to 1 wherever an XSPICE device is present. spice/hrd_channel_cosim.spice sets xtrtol=7, which keeps the truncation control of the transistor-level runs. A copy of the gain bench took 115 s at tt with trtol=1 and 65 s with xtrtol=7, for the same figures to four digits.
- d_cosim holds its outputs at 0 through the operating point, before Icarus has run. rtl/hrd_seq_cosim.sv therefore sends lob out inverted and its bridge inverts it back, so lob is high at the operating point, as in reset.
- Icarus cannot start a second simulation in the ngspice process that ran the first, and a deck that resets and runs again hangs. The psrr bench is therefore a command, benches/psrr_pair.py, which runs the quiet and the rippled deck of one sample as two ngspice processes on the same header, netlist and seed. For tt sample 1 the two operating points agreed in all 217 node voltages. The startup bench (benches/startup_pair.py) runs its reference and its power-up the same way.

The startup bench ran the transistor sequencer until its three runs, which signoff starts only after every psrr sample, set the end of CI (about 385 s each). It now co-simulates the logic, and takes about 75 s at tt. At tt the transistor form gave settle_err_pct = 3.0e-6 % and the co-simulated form 1.6e-3 %, with the same reference gain (1.9775) and output and summing-node levels at 1 ms (schematic blocks, extracted core, `signoff sim` at tt). The difference is a step of 16 ppm in the co-simulated output between 0.4 and 0.5 ms, which a reference run extended to 1 ms shows too, so the reference that ends at 0.4 ms misses it. Against the 1 % limit it is negligible. The power-up of the sequencer as transistors is no longer simulated in CI. The transistor sequencer still runs in the function, testmode and loops benches, and the reset test in Icarus covers its outputs after reset, on the RTL and on the synthesised gates.

Measured run times
------------------

The figures below come from one whole run of .ci/run in a fresh clone of commit d228bfa, with ../shared beside it and an empty HOME, on the 8-core machine with nothing else running. signoff ran eight simulations at once, each with one ngspice thread. The core was Magic's extraction of layout/hrd_core.tcl and the other blocks were schematics. Each run's time is taken from the times of the files in its run folder, from its command line to its last file.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sequencer
     - Simulated time
     - Runs
     - Time of one run
   * - function
     - transistors
     - 2.57 ms
     - 3
     - 772 to 806 s
   * - hr
     - co-simulated
     - 1.67 ms
     - 30
     - 71 to 89 s, 80 s mean
   * - psrr
     - co-simulated
     - 2 x 0.37 ms
     - 30
     - 49 to 71 s, 57 s mean
   * - startup
     - co-simulated
     - 0.41 ms and 1.01 ms
     - 3
     - 60 to 61 s
   * - model
     - co-simulated, and the model in Icarus
     - block decks, 1.07 ms
     - 3
     - 51 to 55 s
   * - gain
     - co-simulated
     - 1.07 ms
     - 3
     - 40 to 53 s
   * - flow
     - the gate netlist in OpenROAD
     - place, route, DRC and timing
     - 1
     - 120 s
   * - flow_pair
     - the pair's gate netlist in OpenROAD
     - place, route, DRC and timing
     - 1
     - 136 s (measured apart, below)
   * - loops
     - transistors
     - AC, at 5 pF and 0 pF
     - 3
     - 36 to 40 s
   * - testmode
     - transistors
     - operating points
     - 11 (10 samples at tt)
     - 16 to 21 s
   * - noise, sat
     - none, transistors
     - .noise, operating points
     - 7
     - 17 to 28 s
   * - seq, gm_pair
     - RTL and gates in Icarus, none
     - logic, DC
     - 4
     - 1 to 5 s
   * - centroid (signoff/hrd_core.toml)
     - none
     - Magic extraction of the GDS
     - 3
     - 3 s

The flow_pair row was not part of that run. It was measured with `signoff sim signoff/hrd.toml flow_pair --corner tt` while the flow bench ran beside it by the same command, on the same machine with other work running. Both took 136 s, and 142 s in a second such run, against 120 s for the flow bench in the CI run. It adds one OpenROAD run of about two minutes of two cores to CI. signoff can start it beside the flow bench, which set the end of the spec check in that run, but its effect on the whole CI time was not measured.

The whole of .ci/run took 1165 s: about 25 s to build and run the unit tests, 984 s for the rows of signoff/hrd.toml, 125 s for its three planted faults and about 40 s for signoff/hrd_core.toml. signoff started the three function runs and the hr samples at once, then gain and psrr from about 500 s, and the short benches from 834 s on. The function runs ended at 834 s and the flow, which started at 881 s, set the end of the spec check at 1000 s. The function run is the only one longer than the 5 minutes aimed at for a single run, because it simulates the whole sequencer as transistors, and at about 13 minutes it is the longest single piece of CI. The run took 7860 CPU seconds in all, so a machine with 2 cores would take a little over an hour.

signoff/hrd_pair_core.toml came after that run. Alone, with two jobs, it took 192 s of wall time and 283 CPU seconds (commit 45ab5fc): 78 s of DRC, 35 s of LVS, 112 s to extract the pair with wire resistance, about 15 s for each corner of pair_core_dc and 51 s for its fault. CI will take about that much longer, less what runs beside the channel's longer benches.

The changes of the offset and test-mode work added ten testmode samples at tt (about 200 CPU seconds), four more AC runs in each loops run, and the centroid bench. The hr runs took about 4 s longer on average than before, with the commutator's edges, and the startup and model runs about 10 s shorter.

Four changes brought the CI time from 56 minutes to 20:

- gain, hr and psrr co-simulate the sequencer's logic, about 5 times faster than with the transistor sequencer (hr at tt, 94 s against 495 s on the schematic at the same load).
- The input units of the drawn core are two fingers of 40 um instead of eight of 10 um. Magic extracts each finger as its own device, so the eight-finger core doubled the channel's MOS count and made the gain bench 2.3 times slower than on the schematic. With two fingers the extracted core costs 1.18 times the schematic's run time (gain bench at tt, transistor sequencer, 343 s against 291 s one after the other).
- The startup bench co-simulates the sequencer's logic (above), and takes 74 s a corner instead of about 385 s. Its three runs had started only after every psrr sample and set the end of CI.
- The function bench holds the +1 envelope for 0.5 ms instead of 1 ms, and the startup reference ends at 0.41 ms instead of 1.01 ms. On the extracted core the function run at tt took 16.7 minutes with the 3.07 ms record and 12.0 minutes with 2.57 ms (`signoff sim` at a load of 3 to 6).

Without chgtol=1e-16 the function run at tt took 12.1 minutes against 16.7 with it and gave the same gain to six digits, so the charge tolerance costs about a third of each transistor-sequencer run. It is kept, because the sequencer once miscounted without it.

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
