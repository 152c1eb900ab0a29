* step control for the sequencer as kit transistors

* ngspice otherwise lets a flip-flop's master and slave both switch inside one step across a
* clock edge, and the counter miscounts. This source drives nothing. It only puts a time point
* every 0.5 ns across each 5 ns edge of the bench clock and for 2 ns after it.
vpoints points 0 pwl(
+ 0n 0 6247.5n 0 6248n 0.1 6248.5n 0.2 6249n 0.3 6249.5n 0.4
+ 6250n 0.5 6250.5n 0.6 6251n 0.7 6251.5n 0.8 6252n 0.9 6252.5n 1
+ 6253n 1 6253.5n 1 6254n 1 6254.5n 1 12492.5n 1 12493n 0.9
+ 12493.5n 0.8 12494n 0.7 12494.5n 0.6 12495n 0.5 12495.5n 0.4 12496n 0.3
+ 12496.5n 0.2 12497n 0.1 12497.5n 0 12498n 0 12498.5n 0 12499n 0
+ 12499.5n 0 12500n 0) r=0

* the default charge tolerance (10 fC) is larger than a flip-flop's internal charges, so the
* step control would not see the sequencer switch; 0.1 fC brings those nodes under it
.options chgtol=1e-16
