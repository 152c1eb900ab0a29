Run times
=========

Sequencer forms
---------------

The channel benches run the sequencer in one of two forms. Both have the kit clock buffer (sky130_fd_sc_hd__clkbuf_2) and the six lo drivers (sky130_fd_sc_hd__buf_2) as transistors, with the instances and junction areas of the synthesised netlist, so the quads see the same gate drive in either form.

.. list-table::
   :header-rows: 1

   * - Form
     - Netlist
     - Benches
   * - transistors
     - build/seq/hrd_seq.spice, the whole synthesised sequencer
     - function, startup, testmode, loops
   * - co-simulated
     - build/seq/hrd_seq_cosim.spice, the kit buffers around rtl/hrd_seq_logic.sv compiled by Icarus and run in d_cosim
     - gain, hr, psrr

The flip-flops' internal nodes set the step count of a run with the transistor sequencer. Its transient decks include benches/clock_points.spice, which puts a time point every 0.5 ns across each clock edge and for 2 ns after it, and sets chgtol=1e-16, for the reasons given in Design failures, under Sequencer miscounted in the channel. The co-simulated form needs neither. testmode and loops run only operating points and AC analyses, where the sequencer costs little, and d_cosim gives no output at an operating point, so they keep the transistor form. The noise bench drives the quads from DC sources and has no sequencer.

Three details of the co-simulated form matter for its speed and its results:

- ngspice lowers trtol from 7 to 1 wherever an XSPICE device is present. spice/hrd_channel_cosim.spice sets xtrtol=7, which keeps the truncation control of the transistor-level runs. A copy of the gain bench took 115 s at tt with trtol=1 and 65 s with xtrtol=7, for the same figures to four digits.
- d_cosim holds its outputs at 0 through the operating point, before Icarus has run. rtl/hrd_seq_cosim.sv therefore sends lob out inverted and its bridge inverts it back, so lob is high at the operating point, as in reset.
- Icarus cannot start a second simulation in the ngspice process that ran the first, and a deck that resets and runs again hangs. The psrr bench is therefore a command, benches/psrr_pair.py, which runs the quiet and the rippled deck of one sample as two ngspice processes on the same header, netlist and seed. For tt sample 1 the two operating points agreed in all 217 node voltages.

Measured run times
------------------

Each figure is the wall time of one `signoff sim signoff/hrd.toml BENCH --corner CORNER` (with `--samples 0` for hr and psrr), with one ngspice thread per run, on the 8-core machine while other work shared it. Up to three runs of this project ran at once. The load column gives the range of the one-minute load average seen during the run, because the same run took up to twice as long at a load of 8 to 11 as at a load of 3. CPU time, where it was taken, was 1 to 21 % below the wall time. The figures come from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sequencer
     - Corner
     - Simulated time
     - Load
     - Wall time
   * - function
     - transistors
     - tt
     - 3.07 ms
     - 4 to 11
     - 1036 s
   * - function
     - transistors
     - ss_cold
     - 3.07 ms
     - 3 to 5
     - 726 s
   * - function
     - transistors
     - ff_hot
     - 3.07 ms
     - 3 to 10
     - 745 s
   * - startup
     - transistors
     - tt
     - 2 x 1.01 ms
     - 6 to 11
     - 633 s
   * - gain
     - co-simulated
     - tt
     - 1.07 ms
     - 8
     - 75 s
   * - gain
     - co-simulated
     - tt
     - 1.07 ms
     - 3
     - 33 s
   * - hr
     - co-simulated
     - tt
     - 1.67 ms
     - 6 to 8
     - 94 s
   * - hr
     - co-simulated
     - tt
     - 1.67 ms
     - 3
     - 51 s
   * - hr
     - co-simulated
     - ss_cold
     - 1.67 ms
     - 3 to 4
     - 54 s
   * - hr
     - co-simulated
     - ff_hot
     - 1.67 ms
     - 8 to 10
     - 121 s
   * - hr
     - co-simulated
     - ff_hot
     - 1.67 ms
     - 3 to 9
     - 94 s
   * - psrr
     - co-simulated
     - tt
     - 2 x 0.37 ms
     - 7
     - 64 s
   * - psrr
     - co-simulated
     - ss_cold
     - 2 x 0.37 ms
     - 3
     - 55 s
   * - psrr
     - co-simulated
     - ff_hot
     - 2 x 0.37 ms
     - 5 to 7
     - 59 s
   * - loops, testmode, noise, gm_pair
     - transistors or none
     - tt
     - AC, operating points, .noise, DC
     - 3 to 5
     - 52 s for the four, one after another

The hr bench with the transistor sequencer took 495 s at tt at a load of 5 to 6, against 94 s co-simulated at a load of 6 to 8, so the co-simulated form runs about 5 times faster. psrr with the earlier record of 2 x 0.57 ms took 99 s for each sample at tt and 142 s at ss_cold, at loads of 5 to 10.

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

The psrr rms is taken over 100 us from tlo1 + 0.2 ms, which holds whole periods of the carrier (10 kHz), the clock (80 kHz) and the ripple (100 kHz), and each run ends at 0.369 ms instead of 0.569 ms. On two mismatch samples at tt and two at ss_cold, every 100 us window from tlo1 + 0.1 ms to tlo1 + 0.5 ms gave a figure within 0.5 dB of the 200 us figure. The 100 us windows differ among themselves by up to 0.9 dB at tt and 0.3 dB at ss_cold, against at least 25 dB of margin to the row.

Estimate for CI
---------------

No whole `signoff run` has been made with the co-simulated sequencer, so the time of CI is an estimate from the run count. CI runs eight simulations at once on the 8 cores, so the estimate takes the times measured at the higher loads above. The ten runs for planted faults and the drawn core's configuration are taken at the time of a gain run, which holds only while they are aimed at short benches.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time for each
     - Total
   * - function
     - 3
     - 726 to 1036 s, as measured
     - 2507 s
   * - startup
     - 3
     - 633 s
     - 1899 s
   * - hr
     - 30
     - 94, 100 and 121 s at tt, ss_cold and ff_hot
     - 3150 s
   * - psrr
     - 30
     - 64 s
     - 1920 s
   * - gain
     - 3
     - 75 s
     - 225 s
   * - loops, testmode, noise, gm_pair
     - 10
     - 13 s
     - 130 s
   * - faults and drawn core
     - 10
     - 75 s
     - 750 s
   * - all
     - 89
     -
     - 10581 s

On 8 cores this is about 22 minutes of simulation, plus about a minute to build and run the unit tests, against 56 minutes for the whole CI run with the transistor sequencer in every bench. The function runs are the longest, at 12 to 17 minutes, and startup takes about 10.5 minutes, so these two benches break the aim of 5 minutes for a single run, and the whole run cannot end sooner than the last of them. A configuration for the drawn core that repeats hr, psrr, gain and loops at the same corners and seeds would add about 5300 s, or 11 minutes on 8 cores.
