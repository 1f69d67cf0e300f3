Crossing runs
=============

The binding rows' benches were run by ``crossings/run`` on the RC-extracted netlist at the crossing corners of ``crossings/corners.toml``, in run d8aa377 on 2026-12-26. Each row's limit, worst figure, the corner where it fell and its status are copied from the tables that ``signoff sim`` wrote for the run, in the order signoff wrote them. Stretch rows measured by the same benches are kept as signoff lists them, with (stretch) after their status.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - dc_gain
     - at least 70 dB
     - 89.074 dB
     - x_ff_2v7_125_rbcs_cwcs
     - met
   * - unity_gain_frequency
     - at least 3 MHz
     - 3.2729 MHz
     - x_ss_2v7_125_rwcs_cwcs
     - met
   * - phase_margin
     - at least 55 deg
     - 71.097 deg
     - x_sf_2v7_125_rbcs_cbcs
     - met
   * - supply_current
     - at most 250 uA
     - 101.81 uA
     - x_ss_3v6_125_rbcs_ctyp
     - met
   * - psrr_10k
     - at least 55 dB
     - 95.652 dB
     - x_sf_3v6_125_rwcs_cwcs
     - met
   * - start_up
     - at least 1
     - 1
     - x_tt_2v7_m40_rtyp_ctyp
     - met
   * - psrr_vss_10k
     - at least 55 dB
     - 50.673 dB
     - x_fs_2v7_125_rwcs_cwcs
     - missed (stretch)
   * - offset_sigma
     - at most 2 mV
     - 1.0804 mV
     - x_fs_2v7_125_rwcs_ctyp, sigma of 30 samples
     - met
   * - systematic_offset
     - at least -0.5, at most 0.5 mV
     - 0.028758 mV
     - x_ff_2v7_125_rwcs_ctyp
     - met (stretch)
