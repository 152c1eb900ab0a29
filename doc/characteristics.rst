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
     - 2.003
     - 2.003
     - 2.003
     - V/V
     - at least 1.679, at most 2.371
     - schematic blocks, extracted core
   * - Demodulated gain from the resolver model
     - 1.952
     - 2.003
     - 2.024
     - V/V
     - at least 1.679, at most 2.371
     - schematic blocks, extracted core
   * - Error of the carrier-period mean 1 ms after a full-scale envelope step
     - 2.459e-06
     - 2.459e-06
     - 0.001018
     - %
     - at most 1
     - schematic blocks, extracted core
   * - Third-harmonic rejection under mismatch, no trim
     - 53.04
     - 
     - 54.64
     - dB
     - at least 34
     - schematic blocks, extracted core
   * - Fifth-harmonic rejection under mismatch, no trim
     - 57.24
     - 
     - 58.86
     - dB
     - at least 34
     - schematic blocks, extracted core
   * - Conversion gain, differential DC output over input peak
     - 5.81
     - 6.033
     - 6.124
     - dB
     - at least 4.5, at most 7.5
     - schematic blocks, extracted core
   * - Supply to differential output rejection at 100 kHz under mismatch
     - 72.32
     - 
     - 78.65
     - dB
     - at least 45
     - schematic blocks, extracted core
   * - Phase margin of the common-mode feedback loop
     - 68.1
     - 72.12
     - 75.09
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
     - 0.8994
     - 0.9007
     - 0.9007
     - V
     - at least 0.88, at most 0.92
     - schematic blocks, extracted core
   * - Supply power
     - 0.3671
     - 0.3671
     - 0.3671
     - mW
     - at most 1.2
     - schematic blocks, extracted core
   * - Phase margin of every other feedback loop
     - 75.77
     - 80.17
     - 81.18
     - deg
     - at least 50
     - schematic blocks, extracted core
   * - Error of the carrier-period mean 1 ms after the supply ramps up
     - 0.001756
     - 0.001756
     - 0.002804
     - %
     - at most 1
     - schematic blocks, extracted core
   * - Model conversion gain against the transistors
     - 0.002375
     - 0.002375
     - 0.01064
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
     - 0.8182
     - 0.8182
     - 0.8182
     - ns
     - at least 0
     - routed layout
   * - Worst setup or hold slack at the fast corner, 5 % derate
     - 0.2678
     - 0.2678
     - 0.2678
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
     - 53.04
     - 
     - 54.64
     - dB
     - at least 45 (stretch)
     - schematic blocks, extracted core
   * - Fifth-harmonic rejection, stretch
     - 57.24
     - 
     - 58.86
     - dB
     - at least 45 (stretch)
     - schematic blocks, extracted core
   * - Input-referred noise at 1 kHz, estimated from .noise with each switch state frozen
     - 570.2
     - 576.6
     - 586.5
     - nV/rtHz
     - at most 80 (stretch)
     - schematic blocks, extracted core
   * - Outer pair transconductance over 2/(n 7 Ru), n = 1.35
     - 1.014
     - 1.033
     - 1.036
     - 
     - at least 0.9, at most 1.1
     - schematic of hrd_gm alone
   * - Summing-node common mode under mismatch
     - 0.2613
     - 
     - 0.343
     - V
     - at least 0.15, at most 0.45
     - schematic blocks, extracted core
   * - Highest output over the fundamental segments
     - 1.177
     - 
     - 1.213
     - V
     - at most 1.25
     - schematic blocks, extracted core
   * - Lowest output over the fundamental segments
     - 0.5868
     - 
     - 0.6211
     - V
     - at least 0.55
     - schematic blocks, extracted core
   * - Differential output offset, mean of the zero-input segment, 0.5 % of full scale
     - 0.06536
     - 
     - 1.198
     - mV
     - at most 2
     - schematic blocks, extracted core
   * - Test-mode middle-to-outer ratio under mismatch, both outer paths
     - 1.395
     - 
     - 1.401
     - V/V
     - at least 1.38572, at most 1.44228
     - schematic blocks, extracted core
   * - Middle path's signed test-mode gain, positive for outp above outn
     - 1.264
     - 1.264
     - 1.264
     - V/V
     - at least 0
     - schematic blocks, extracted core
   * - Least Vds - Vdsat over the saturated analog devices at both output extremes
     - 0.06627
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
     - 59.99
     - 65.41
     - 69.62
     - deg
     - at least 50
     - schematic blocks, extracted core
   * - Third-harmonic rejection of the model, from the block decks of each corner
     - 53.72
     - 53.99
     - 54.07
     - dB
     - at least 34
     - model, parameters from schematic blocks and extracted core
   * - Pair sequencer: worst setup or hold slack at the slow corner, 5 % derate
     - 0.7936
     - 0.7936
     - 0.7936
     - ns
     - at least 0
     - routed layout
   * - Pair sequencer: worst setup or hold slack at the fast corner, 5 % derate
     - 0.2727
     - 0.2727
     - 0.2727
     - ns
     - at least 0
     - routed layout
   * - Pair sequencer: routing, DRC, antenna, slew and capacitance violations after the flow
     - 0
     - 0
     - 0
     - 
     - at most 0
     - routed layout
