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
     - 1.978
     - 1.978
     - 1.978
     - V/V
     - at least 1.679, at most 2.371
     - schematic blocks, extracted core
   * - Demodulated gain from the resolver model
     - 1.943
     - 1.978
     - 1.991
     - V/V
     - at least 1.679, at most 2.371
     - schematic blocks, extracted core
   * - Error of the carrier-period mean 1 ms after a full-scale envelope step
     - 3.212e-08
     - 3.212e-08
     - 5.67e-05
     - %
     - at most 1
     - schematic blocks, extracted core
   * - Third-harmonic rejection under mismatch, no trim
     - 52.37
     - 
     - 56.97
     - dB
     - at least 34
     - schematic blocks, extracted core
   * - Fifth-harmonic rejection under mismatch, no trim
     - 56.78
     - 
     - 61.36
     - dB
     - at least 34
     - schematic blocks, extracted core
   * - Conversion gain, differential DC output over input peak
     - 5.77
     - 5.923
     - 5.982
     - dB
     - at least 4.5, at most 7.5
     - schematic blocks, extracted core
   * - Supply to differential output rejection at 100 kHz under mismatch
     - 69.1
     - 
     - 76.69
     - dB
     - at least 45
     - schematic blocks, extracted core
   * - Phase margin of the common-mode feedback loop
     - 65.3
     - 67.33
     - 69.24
     - deg
     - at least 50
     - schematic blocks, extracted core
   * - Test mode, middle-to-outer path gain ratio from two opposite DC inputs
     - 1.397
     - 1.397
     - 1.397
     - V/V
     - at least 1.38572, at most 1.44228
     - schematic blocks, extracted core
   * - Output common mode
     - 0.8955
     - 0.8997
     - 0.9017
     - V
     - at least 0.88, at most 0.92
     - schematic blocks, extracted core
   * - Supply power
     - 0.3618
     - 0.3618
     - 0.3618
     - mW
     - at most 1.2
     - schematic blocks, extracted core
   * - Phase margin of every other feedback loop
     - 75.92
     - 84.52
     - 84.69
     - deg
     - at least 50
     - schematic blocks, extracted core
   * - Error of the carrier-period mean 1 ms after the supply ramps up
     - 0.0001269
     - 0.001643
     - 0.001643
     - %
     - at most 1
     - schematic blocks, extracted core
   * - Model conversion gain against the transistors
     - 0.0001015
     - 0.0001015
     - 0.009532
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
     - 0.7957
     - 0.7957
     - 0.7957
     - ns
     - at least 0
     - routed layout
   * - Worst setup or hold slack at the fast corner, 5 % derate
     - 0.2581
     - 0.2581
     - 0.2581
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
     - 52.37
     - 
     - 56.97
     - dB
     - at least 45 (stretch)
     - schematic blocks, extracted core
   * - Fifth-harmonic rejection, stretch
     - 56.78
     - 
     - 61.36
     - dB
     - at least 45 (stretch)
     - schematic blocks, extracted core
   * - Input-referred noise at 1 kHz, estimated from .noise with each switch state frozen
     - 828.7
     - 886.6
     - 951
     - nV/rtHz
     - at most 80 (stretch)
     - schematic blocks, extracted core
   * - Outer pair transconductance over 2/(n 7 Ru), n = 1.35
     - 1.006
     - 1.02
     - 1.024
     - 
     - at least 0.9, at most 1.1
     - schematic of hrd_gm alone
   * - Summing-node common mode under mismatch
     - 0.2613
     - 
     - 0.3286
     - V
     - at least 0.15, at most 0.45
     - schematic blocks, extracted core
   * - Highest output over the fundamental segments
     - 1.165
     - 
     - 1.205
     - V
     - at most 1.25
     - schematic blocks, extracted core
   * - Lowest output over the fundamental segments
     - 0.58
     - 
     - 0.6262
     - V
     - at least 0.55
     - schematic blocks, extracted core
   * - Middle path's signed test-mode gain, positive for outp above outn
     - 1.205
     - 1.205
     - 1.205
     - V/V
     - at least 0
     - schematic blocks, extracted core
   * - Least Vds - Vdsat over the saturated analog devices at both output extremes
     - 0.06452
     - 0.1014
     - 0.1122
     - V
     - at least 0.05
     - schematic blocks, extracted core
   * - Least Vds - Vdsat at 125 C and 1.62 V, typical process and passives
     - 0.08103
     - 
     - 0.08103
     - V
     - at least 0.05
     - schematic blocks, extracted core
   * - Third-harmonic rejection of the model, from the block decks of each corner
     - 53.96
     - 54.09
     - 54.09
     - dB
     - at least 34
     - model, parameters from schematic blocks and extracted core
