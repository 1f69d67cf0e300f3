Crossing runs
=============

The binding rows' benches were run by ``crossings/run`` on the RC-extracted netlist at the crossing corners of ``crossings/corners.toml``, in run 5156cda on 2026-12-26. Each row's limit, worst figure, the corner where it fell and its status are copied from the tables that ``signoff sim`` wrote for the run, in the order signoff wrote them. Stretch rows measured by the same benches are kept as signoff lists them, with (stretch) after their status.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - dc_gain
     - at least 70 dB
     - 80.791 dB
     - x_ff_3v6_125_rbcs_cwcs
     - met
   * - unity_gain_frequency
     - at least 3 MHz
     - 3.4371 MHz
     - x_ss_2v7_125_rwcs_cwcs
     - met
   * - phase_margin
     - at least 55 deg
     - 63.01 deg
     - x_sf_2v7_125_rbcs_cbcs
     - met
   * - supply_current
     - at most 250 uA
     - 186.89 uA
     - x_ss_3v6_125_rbcs_ctyp
     - met
   * - psrr_10k
     - at least 55 dB
     - 70.889 dB
     - x_ss_2v7_125_rbcs_cwcs
     - met
   * - start_up
     - at least 1
     - 1
     - x_tt_2v7_m40_rtyp_ctyp
     - met
   * - psrr_vss_10k
     - at least 55 dB
     - 48.61 dB
     - x_sf_3v6_125_rbcs_cwcs
     - missed (stretch)
   * - offset_sigma
     - at most 2 mV
     - 0.9001 mV
     - x_fs_3v6_125_rbcs_ctyp, sigma of 30 samples
     - met
   * - systematic_offset
     - at least -0.5, at most 0.5 mV
     - -1.9762 mV
     - x_sf_3v6_125_rbcs_ctyp
     - missed (stretch)
