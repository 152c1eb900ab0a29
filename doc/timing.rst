Run times
=========

Every channel bench simulates the whole channel on transistors, sequencer included, with the supply bond of 1 Ohm and 1 nH onto hrd_decap's 200 pF. The bench clock carries a breakpoint every 0.25 ns across each 5 ns edge and for 2 ns after it (doc/failures.rst explains why), so each clock period costs about 60 forced steps besides those that the supply ring and the switching need. The transient decks use KLU, which was about 20 % faster than the default solver on a 0.2 ms piece of the gain bench.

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
     - 321 s
   * - hr
     - ss_cold
     - 1.67 ms
     - 312 s

The 200 pF on the die moved the supply ring to about 350 MHz, as planned, but the run rate of about 190 s per simulated ms is still above the plan's aim. The hr run is slightly above the 5 minutes that the plan allows the longest run, and the function bench (3.07 ms) runs about twice as long as hr. Run concurrently eight at a time, the ten mismatch samples of hr at tt took about 16 minutes.

CI_TIMING
