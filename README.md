# arowana-demod

arowana-demod is a harmonic-rejection synchronous demodulator for one resolver winding, drawn for SKY130 at 1.8 V. It turns the winding's 10 kHz carrier into a differential baseband voltage with 6 dB of conversion gain, and rejects the carrier's third and fifth harmonics. Three current-commutating sub-mixers are driven by square waves at 0, 45 and 90 degrees, and their currents are summed with weights 5 : 7 : 5 made of unit devices, so the weighted local oscillator is a three-level staircase whose (8n-5)th and (8n-3)th harmonics cancel.

```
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
```

## Results

RESULTS_TABLE

## Blocks

| Cell | Source | Contents |
|---|---|---|
| hrd_gm | xschem/hrd_gm.sch | three split-tail PMOS pairs of 5, 7 and 5 units per side, unit tails of 0.5 uA, degeneration strings of 7, 5 and 7 unit resistors |
| hrd_quad | xschem/hrd_quad.sch | four nfet_01v8 switches, Ron about 22 kOhm |
| hrd_core | xschem/hrd_core.sch | hrd_gm and three hrd_quad |
| hrd_bias | xschem/hrd_bias.sch | cascode mirrors from iref, summing-node sinks, trim leg and integrating servo to 0.30 V |
| hrd_tia | xschem/hrd_tia.sch | folded-cascode OTA with resistive-sense CMFB, Rf 270 kOhm and Cf 56 pF per half |
| hrd_decap | xschem/hrd_decap.sch | 200 pF of gate capacitance |
| hrd_seq | rtl/hrd_seq.sv | four-stage Johnson counter with test-mode override, synthesised to sky130_fd_sc_hd |
| hrd_channel | spice/hrd_channel.spice | the level above, with estimated wire loads in spice/wires/ |

The schematics of hrd_gm, hrd_quad, hrd_core, hrd_bias and hrd_tia are written by the scripts in scripts/ that name them; edit the script and run it again rather than the schematic.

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

The output is positive for an input in phase with lo1, which first rises on the second rising clock edge after rst_n is released. In test mode the selected quad passes its currents straight and the two others conduct both ways, so their currents cancel and a DC input gives that path's gain.

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem, Yosys (with read_slang) and Python 3 with NumPy and pytest. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything still failing is listed in signoff/pending.

On a fresh machine, from the project root:

```
bash scripts/setup.sh && make tt      # the channel demodulating at tt, with its figures
bash scripts/setup.sh && make test    # unit tests, then signoff run on every configuration
```

`make` alone netlists every schematic with xschem and builds the sequencer's transistor netlist into build/. Benches are in benches/, their measurements in benches/measure.py, and the tests of those measurements in tests/.

## Documents

doc/design_review.rst keeps the review of the plan, doc/failures.rst the design failures met on the way, and doc/timing.rst the measured run times.
