Crossed corners
===============

The sign-off configuration holds the channel to its rows at tt, ss_cold and ff_hot, where process, supply, temperature and the passives move together. Each block's shortest bench was also run once, outside CI, at eight crossings of those corners. Every figure below comes from `signoff sim build/crossed.toml BENCH --corner CORNERS`, where build/crossed.toml includes signoff/hrd.toml and adds the eight corners (core_dc from the same corners added to signoff/hrd_core.toml). The core is Magic's extraction of layout/hrd_core.tcl, and the other blocks are schematics. The runs were made after the two repairs that the crossings called for, and before the summing-node sinks in hrd_bias were made 16 x 16 um for their flicker noise. That change keeps the sinks' W/L, and so their Vdsat, and it left the loop margins and saturation margins at tt unchanged, but the crossings were not run again after it.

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

The sf and fs corners set the NMOS quads and sinks against the PMOS transconductors and OTA input pair, at the low supply where headroom is least.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_pair gm_ratio
     - core_dc ratio
     - testmode ratio
     - loops cm_pm
     - loops pm, least
     - sat vds_margin
     - gain gain_db
     - gain vocm
   * - ss_hot_lv
     - 0.9967
     - 1.3950
     - 1.3945
     - 69.2 deg
     - 75.9 deg
     - 78 mV
     - 5.673 dB
     - 0.8953 V
   * - ff_hot_lv
     - 1.0006
     - 1.3957
     - 1.3950
     - 69.1 deg
     - 75.5 deg
     - 70 mV
     - 5.706 dB
     - 0.8958 V
   * - ss_cold_lowrc
     - 0.9951
     - 1.3978
     - 1.3976
     - 65.7 deg
     - 76.4 deg
     - 66 mV
     - 5.710 dB
     - 0.9023 V
   * - ff_hot_highrc
     - 1.0298
     - 1.3977
     - 1.3969
     - 70.0 deg
     - 75.4 deg
     - 124 mV
     - 5.985 dB
     - 0.8946 V
   * - sf_cold
     - 1.0143
     - 1.3983
     - 1.3981
     - 67.7 deg
     - 74.6 deg
     - 101 mV
     - 5.902 dB
     - 0.9032 V
   * - sf_hot
     - 0.9963
     - 1.3963
     - 1.3958
     - 69.2 deg
     - 75.7 deg
     - 77 mV
     - 5.683 dB
     - 0.8964 V
   * - fs_cold
     - 1.0187
     - 1.3975
     - 1.3974
     - 67.8 deg
     - 74.5 deg
     - 97 mV
     - 5.917 dB
     - 0.9019 V
   * - fs_hot
     - 1.0026
     - 1.3948
     - 1.3941
     - 69.1 deg
     - 75.7 deg
     - 85 mV
     - 5.717 dB
     - 0.8947 V

Every row that these benches print is met at every crossing. The gain bench also showed the sequencer counting at each of them (co-simulated, with lo1's first rise 1.1 to 4.1 ns after its clock edge).

Two crossings failed on the first design and were repaired at the cause:

- The CMFB loop, measured by double injection, had 48.9 to 49.4 degrees at the locked corners. After the repair it has at least 65.7 degrees, at ss_cold_lowrc.
- At 125 C and 1.62 V the output cascode kept 17 to 37 mV above Vdsat at a 1.25 V output, with the least at ff_hot_lv. After the repair the least margin over the crossings is 66 mV.

Both are described in Design failures, under CMFB margin below the limit once the loading was kept and Output cascode out of saturation hot at low supply. The output-stage case is kept in the sign-off as the row saturation_hot_low_supply, which runs the sat bench at tt with 125 C and 1.62 V (the row's at key). On the first design it read 27 mV there, and it now reads 81 mV. A fourth corner in signoff/hrd.toml would have been the plainer form, but every row that names no corners would then run there too, function and startup among them, which costs about 25 minutes of CPU time that the CI budget does not hold.

Not run at the crossings: the function and startup benches, whose sequencer is simulated as transistors and which take ten minutes or more a run, and the hr and psrr benches under mismatch.
