Crossing runs
=============

Written by crossings/report.py, which crossings/run calls, from run a280a75 on 2026-12-25, on the RC-extracted netlist, 180 crossing corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Corners with a value
     - Outside the limit
   * - dc_gain
     - at least 70 dB
     - 80.7908 dB
     - x_ff_3v6_125_rbcs_cwcs
     - 180 of 180
     - 0
   * - unity_gain_frequency
     - at least 3 MHz
     - 3.43712 MHz
     - x_ss_2v7_125_rwcs_cwcs
     - 180 of 180
     - 0
   * - phase_margin
     - at least 55 deg
     - 63.0096 deg
     - x_sf_2v7_125_rbcs_cbcs
     - 180 of 180
     - 0
   * - supply_current
     - at most 250 uA
     - 186.891 uA
     - x_ss_3v6_125_rbcs_ctyp
     - 180 of 180
     - 0
   * - offset_sigma
     - at most 2 mV
     - 0.900099 mV
     - x_fs_3v6_125_rbcs_ctyp
     - 180 of 180
     - 0
   * - psrr_10k
     - at least 55 dB
     - 70.8892 dB
     - x_ss_2v7_125_rbcs_cwcs
     - 180 of 180
     - 0
   * - start_up
     - at least 1
     - 1
     - x_tt_2v7_m40_rtyp_ctyp
     - 180 of 180
     - 0

Every binding row is met at every crossing corner that was run.
