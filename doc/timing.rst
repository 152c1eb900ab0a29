Run times
=========

Every channel bench simulates the whole channel on transistors, sequencer included, with the supply bond of 1 Ohm and 1 nH onto hrd_decap's 200 pF. The bench clock carries a breakpoint every 0.5 ns across each 5 ns edge and for 2 ns after it (doc/failures.rst explains why), so each clock period costs about 30 forced steps besides those that the supply ring and the switching need. The transient decks use KLU, which was about 20 % faster than the default solver on a 0.2 ms piece of the gain bench.

Every simulation also runs with chgtol=1e-16, so that ngspice's step control checks the flip-flops' internal charges (doc/failures.rst). That costs steps across the whole channel.

Measured with `signoff sim signoff/hrd.toml hr --corner CORNER --samples 0`, the two corners run at the same time on an otherwise idle 8-core machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Simulated time
     - Wall time
   * - hr
     - tt
     - 1.67 ms
     - 359 s
   * - hr
     - ss_cold
     - 1.67 ms
     - 357 s

The same two runs took 321 s and 312 s with breakpoints every 0.25 ns and the default charge tolerance, and 243 s and 248 s with breakpoints every 0.5 ns and the default tolerance. The 200 pF on the die moved the supply ring to about 350 MHz, as planned, but at about 215 s per simulated ms the hr run is above the 5 minutes that the plan allows the longest run, and the function bench (3.07 ms) runs about twice as long as hr. Runs are slower when eight share the machine.

A whole run of .ci/run in a fresh clone took 3364 s on 8 cores, of which `signoff run` took 3353 s. Most of it goes to the 30 hr and 30 psrr mismatch runs. That is above the 30 minutes that CI aims at, and on a 2-core machine it would pass CI's limit, so the run rate needs work before the layout, the model and the planted faults add their own runs.
