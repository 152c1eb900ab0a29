.. written by scripts/datasheet_plots.py from signoff_values.csv; do not edit

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Least
     - Typical
     - Greatest
     - Unit
     - Limit
     - Netlist
   * - Demodulated gain from the resolver model, typical
     - 1.98
     - 1.98
     - 1.98
     - V/V
     - at least 1.679, at most 2.371
     - schematic blocks, extracted core
   * - Demodulated gain from the resolver model
     - 1.917
     - 1.98
     - 2.021
     - V/V
     - at least 1.679, at most 2.371
     - schematic blocks, extracted core
   * - Error of the carrier-period mean 1 ms after a full-scale envelope step
     - 5.086e-08
     - 5.086e-08
     - 2.625e-05
     - %
     - at most 1
     - schematic blocks, extracted core
   * - Third-harmonic rejection under mismatch, no trim
     - 52.17
     - 
     - 55.22
     - dB
     - at least 34
     - schematic blocks, extracted core
   * - Fifth-harmonic rejection under mismatch, no trim
     - 56.49
     - 
     - 59.75
     - dB
     - at least 34
     - schematic blocks, extracted core
   * - Conversion gain, differential DC output over input peak
     - 5.655
     - 5.932
     - 6.111
     - dB
     - at least 4.5, at most 7.5
     - schematic blocks, extracted core
   * - Supply to differential output rejection at 100 kHz under mismatch
     - 67.86
     - 
     - 76.12
     - dB
     - at least 45
     - schematic blocks, extracted core
   * - Phase margin of the common-mode feedback loop
     - 66.85
     - 71.56
     - 74.85
     - deg
     - at least 50
     - schematic blocks, extracted core
   * - Test mode, middle-to-outer path gain ratio from two opposite DC inputs
     - 1.398
     - 1.398
     - 1.398
     - V/V
     - at least 1.38572, at most 1.44228
     - schematic blocks, extracted core
   * - Output common mode
     - 0.8993
     - 0.9007
     - 0.9007
     - V
     - at least 0.88, at most 0.92
     - schematic blocks, extracted core
   * - Supply power
     - 0.3676
     - 0.3676
     - 0.3676
     - mW
     - at most 1.2
     - schematic blocks, extracted core
   * - Phase margin of every other feedback loop
     - 75.76
     - 80.16
     - 80.16
     - deg
     - at least 50
     - schematic blocks, extracted core
   * - Error of the carrier-period mean 1 ms after the supply ramps up
     - 0.0003955
     - 0.001598
     - 0.001598
     - %
     - at most 1
     - schematic blocks, extracted core
   * - Model conversion gain against the transistors
     - 0.0001583
     - 0.0001583
     - 0.01105
     - dB
     - at most 0.3
     - model, parameters from schematic blocks and extracted core
   * - Sequencer bench failures
     - 0
     - 0
     - 0
     - 
     - at most 0
     - RTL and synthesised gates
   * - Unknown outputs after reset in Icarus
     - 0
     - 0
     - 0
     - 
     - at most 0
     - RTL and synthesised gates
   * - Worst setup or hold slack at the slow corner, 5 % derate
     - 0.7905
     - 0.7905
     - 0.7905
     - ns
     - at least 0
     - routed layout
   * - Worst setup or hold slack at the fast corner, 5 % derate
     - 0.2694
     - 0.2694
     - 0.2694
     - ns
     - at least 0
     - routed layout
   * - Routing, DRC and antenna violations after the flow
     - 0
     - 0
     - 0
     - 
     - at most 0
     - routed layout
   * - Third-harmonic rejection, stretch
     - 52.17
     - 
     - 55.22
     - dB
     - at least 45 (stretch)
     - schematic blocks, extracted core
   * - Fifth-harmonic rejection, stretch
     - 56.49
     - 
     - 59.75
     - dB
     - at least 45 (stretch)
     - schematic blocks, extracted core
   * - Input-referred noise at 1 kHz, estimated from .noise with each switch state frozen
     - 594.2
     - 604.3
     - 617.1
     - nV/rtHz
     - at most 80 (stretch)
     - schematic blocks, extracted core
   * - Outer pair transconductance over 2/(n 7 Ru), n = 1.35
     - 1.004
     - 1.02
     - 1.026
     - 
     - at least 0.9, at most 1.1
     - schematic of hrd_gm alone
   * - Summing-node common mode under mismatch
     - 0.2647
     - 
     - 0.3342
     - V
     - at least 0.15, at most 0.45
     - schematic blocks, extracted core
   * - Highest output over the fundamental segments
     - 1.18
     - 
     - 1.216
     - V
     - at most 1.25
     - schematic blocks, extracted core
   * - Lowest output over the fundamental segments
     - 0.5909
     - 
     - 0.6197
     - V
     - at least 0.55
     - schematic blocks, extracted core
   * - Differential output offset, mean of the zero-input segment, 0.5 % of full scale
     - 0.01997
     - 
     - 0.6774
     - mV
     - at most 2
     - schematic blocks, extracted core
   * - Test-mode middle-to-outer ratio under mismatch, both outer paths
     - 1.393
     - 
     - 1.403
     - V/V
     - at least 1.38572, at most 1.44228
     - schematic blocks, extracted core
   * - Middle path's signed test-mode gain, positive for outp above outn
     - 1.25
     - 1.25
     - 1.25
     - V/V
     - at least 0
     - schematic blocks, extracted core
   * - Least Vds - Vdsat over the saturated analog devices at both output extremes
     - 0.06952
     - 0.09688
     - 0.09834
     - V
     - at least 0.05
     - schematic blocks, extracted core
   * - Least Vds - Vdsat at 125 C and 1.62 V, typical process and passives
     - 0.07462
     - 
     - 0.07462
     - V
     - at least 0.05
     - schematic blocks, extracted core
   * - Phase margin of the common-mode feedback loop with the outputs unloaded, the least load of the datasheet
     - 59.04
     - 64.98
     - 69.47
     - deg
     - at least 50
     - schematic blocks, extracted core
   * - Third-harmonic rejection of the model, from the block decks of each corner
     - 53.42
     - 54.07
     - 54.07
     - dB
     - at least 34
     - model, parameters from schematic blocks and extracted core
