Crossed corners
===============

The sign-off configuration holds the channel to its rows at tt, ss_cold and ff_hot, where process, supply, temperature and the passives move together. The shorter benches were also run once, outside CI, at ten crossings of those corners. Every figure below comes from `signoff sim build/crossed.toml BENCH --corner CORNER --samples 0`, where build/crossed.toml includes signoff/hrd.toml and adds the ten corners (core_dc from the same corners added to a copy of signoff/hrd_core.toml). The core is Magic's extraction of layout/hrd_core.tcl, and the other blocks are schematics. The runs were made on the design with the commutated sinks, the matched feedback resistors and OTA, the quad switches of W 1.68 and L 7 and the 0.69 um degeneration resistors, after the two repairs that the last two crossings called for. These runs predate the core's larger strings and tails, the buf_4 lo drivers and the quadrature pair, and were not made again for them. After the core's change, the sat bench at ss_hot_lv and ss_hot_lv_lowrc gave 80.6 and 79.1 mV, as before, and at the ss corner with 125 C, 1.62 V and high passives, which is not one of the ten, the servo amplifier's M61 in hrd_bias kept 45 mV, below the 50 mV that the saturation row asks at its corners (Design failures, Gain spread of the core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors, capacitors
   * - ss_hot_lv
     - ss
     - 1.62 V
     - 125 C
     - typical
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_highrc
     - ff
     - 1.98 V
     - 125 C
     - high
   * - sf_cold, sf_hot
     - sf (slow NMOS, fast PMOS)
     - 1.62 V
     - -40 C, 125 C
     - typical
   * - fs_cold, fs_hot
     - fs (fast NMOS, slow PMOS)
     - 1.62 V
     - -40 C, 125 C
     - typical
   * - ss_hot_lv_lowrc
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ff_hot_lv_highrc
     - ff
     - 1.62 V
     - 125 C
     - high

The sf and fs corners set the NMOS quads and sinks against the PMOS transconductors and OTA input pair, at the low supply where headroom is least. The last two are the double crossings at 125 C and 1.62 V that set the saturation margins of hrd_bias and hrd_tia.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_pair gm_ratio
     - core_dc ratio
     - testmode ratio
     - loops cm_pm, 5 pF and 0 pF
     - loops pm, least
     - sat vds_margin, worst block
     - gain gain_db
     - gain vocm
   * - ss_hot_lv
     - 0.9982
     - 1.3956
     - 1.3954
     - 72.0, 65.3 deg
     - 77.0 deg
     - 81 mV, hrd_tia
     - 5.814 dB
     - 0.9035 V
   * - ff_hot_lv
     - 0.9992
     - 1.3946
     - 1.3938
     - 72.8, 66.5 deg
     - 76.6 deg
     - 68 mV, hrd_tia
     - 5.585 dB
     - 0.9040 V
   * - ss_cold_lowrc
     - 0.9970
     - 1.3980
     - 1.3981
     - 67.4, 59.6 deg
     - 72.7 deg
     - 70 mV, hrd_tia
     - 5.844 dB
     - 0.8965 V
   * - ff_hot_highrc
     - 1.0284
     - 1.3971
     - 1.3964
     - 75.1, 69.7 deg
     - 77.1 deg
     - 98 mV, hrd_tia
     - 5.871 dB
     - 0.9059 V
   * - sf_cold
     - 1.0143
     - 1.3983
     - 1.3982
     - 72.5, 66.4 deg
     - 74.4 deg
     - 66 mV, hrd_tia
     - 5.908 dB
     - 0.9037 V
   * - sf_hot
     - 0.9963
     - 1.3964
     - 1.3955
     - 72.8, 66.5 deg
     - 76.2 deg
     - 77 mV, hrd_tia
     - 5.692 dB
     - 0.9090 V
   * - fs_cold
     - 1.0187
     - 1.3974
     - 1.3977
     - 71.2, 64.4 deg
     - 73.6 deg
     - 86 mV, hrd_tia
     - 5.926 dB
     - 0.8934 V
   * - fs_hot
     - 1.0027
     - 1.3947
     - 1.3941
     - 72.2, 65.5 deg
     - 77.3 deg
     - 73 mV, hrd_tia
     - 5.731 dB
     - 0.8984 V
   * - ss_hot_lv_lowrc
     - 0.9836
     - 1.3951
     - 1.3955
     - 65.4, 57.5 deg
     - 77.2 deg
     - 79 mV, hrd_bias
     - 5.675 dB
     - 0.9005 V
   * - ff_hot_lv_highrc
     - 1.0094
     - 1.3951
     - 1.3932
     - 75.8, 70.7 deg
     - 77.5 deg
     - 67 mV, hrd_tia
     - 5.669 dB
     - 0.9059 V

Every row that these benches print is met at every crossing. The least saturation margin is 65.6 mV, in hrd_tia's MP8 at sf_cold, and the least CMFB margin with the outputs unloaded is 57.5 degrees, at ss_hot_lv_lowrc. The gain bench also showed the sequencer counting at each of them (co-simulated, with lo1's first rise 2.0 to 5.2 ns after its clock edge).

Four crossings failed on earlier designs and were repaired at the cause:

- The CMFB loop, measured by double injection, had 48.9 to 49.4 degrees at the locked corners on the first design. After its repair it had at least 65.7 degrees over the eight first crossings.
- At 125 C and 1.62 V the output cascode kept 17 to 37 mV above Vdsat at a 1.25 V output on the first design, with the least at ff_hot_lv.
- After the sinks became 16 x 16 um, ff_hot_lv_highrc left the output cascode MP10 42 mV, because its cascode bias was a resistor drop that followed the resistor corner. The bias is now a diode, and MP10 keeps 67 mV there.
- In the same run ss_hot_lv_lowrc left the unit mirrors of hrd_bias 48 mV, because their cascode gates sat a resistor drop above the mirror's gate. The resistor is longer, and they keep 79 mV.

All four are described in Design failures, under CMFB margin below the limit once the loading was kept, Output cascode out of saturation hot at low supply, Output cascode hot at low supply with high resistors, and Unit drains of the bias mirrors hot at low supply with low resistors. The output-stage case is kept in the sign-off as the row saturation_hot_low_supply, which runs the sat bench at tt with 125 C and 1.62 V (the row's at key). A fourth corner in signoff/hrd.toml would have been the plainer form, but every row that names no corners would then run there too, function and startup among them, which costs about 25 minutes of CPU time that the CI budget does not hold.

Not run at the crossings: the function and startup benches, whose sequencer is simulated as transistors or which take minutes a run, the noise bench, and the hr and psrr benches under mismatch, so the offset row is held at the three locked corners only.
