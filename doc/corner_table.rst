Corner table
============

Made by ``bin/dewmoc corners --netlist netlist/miller_opamp.spice --netlist tests/cases/hand_design.spice --netlist tests/cases/fast_crossover.spice --out doc/corner_table.rst`` at commit 4f94011. The tool's figures come from ``::dewmoc::circuit::evaluate`` at each corner of ``signoff/miller_opamp.limits.toml``, the bench figures from ``signoff sim --schematic`` of the op, loop, offset, psrr, startup and cmrr benches without mismatch and of the offset bench at tt with 30 mismatch samples. A difference is the tool's figure less the bench's, relative to the bench's for idd and ugf. ``*`` marks a difference outside the tool's agreement bounds, 10 percent for idd and ugf, 1 dB for gain and 1 degree for margin. The rows' worst figures and their status are signoff sim's own, copied from the ``spec/table.md`` of its runs. n/a stands where the tool gives no figure, and a tool range edge with < or > is a bound, where the tail leaves the device tables before the gain error reaches 0.1 percent.

``netlist/miller_opamp.spice``, with the bench runs in ``build/corner_table/miller_opamp``:

=================  =====  =====  ======  =====  =====  =====  =====  =====  ======  =====  =====  =====  ===========  ========  ======  ======  =====  =====  =====  =====  ======  =====
..                 idd uA                gain dB              ugf MHz               pm deg               psrr 10k dB  start_up  vos mV          cmrr 1k dB    range low V   range high V
-----------------  --------------------  -------------------  --------------------  -------------------  -----------  --------  --------------  ------------  ------------  -------------
corner             tool   bench  diff %  tool   bench  diff   tool   bench  diff %  tool   bench  diff   bench        bench     tool    bench   tool   bench  tool   bench  tool    bench
=================  =====  =====  ======  =====  =====  =====  =====  =====  ======  =====  =====  =====  ===========  ========  ======  ======  =====  =====  =====  =====  ======  =====
tt                 69.6   70.1   -0.7    91.45  91.21  +0.24  4.392  4.342  +1.2    77.14  77.25  -0.11  99.0         1         0.001   -0.002  116.3  115.5  0.262  0.248  >2.198  2.440
ss_2v7_125         74.0   74.1   -0.2    90.44  90.23  +0.21  3.303  3.274  +0.9    79.02  79.09  -0.07  96.3         1         0.028   0.026   103.3  124.2  0.352  0.362  >1.598  1.862
ss_2v7_m40         50.5   51.1   -1.1    92.75  92.41  +0.34  3.897  3.814  +2.2    79.72  79.87  -0.15  97.6         1         -0.007  -0.010  111.6  110.8  0.189  0.168  >1.598  1.776
ff_3v6_m40         70.9   72.0   -1.5    91.76  91.49  +0.26  5.822  5.754  +1.2    73.72  73.90  -0.18  99.9         1         -0.022  -0.026  111.6  110.5  0.202  0.184  >2.498  2.742
ff_2v7_125         95.8   95.9   -0.1    89.26  89.08  +0.18  4.737  4.689  +1.0    72.20  72.31  -0.11  99.2         1         0.014   0.011   105.2  111.3  0.362  0.376  >1.598  1.910
ss_3v6_125_rcfast  101.9  102.4  -0.5    90.02  89.83  +0.20  4.718  4.685  +0.7    72.31  72.45  -0.15  97.8         1         0.008   0.005   110.4  118.0  0.381  0.382  >2.498  2.704
ff_3v6_m40_rcslow  53.7   54.8   -1.9    92.15  91.81  +0.34  4.267  4.181  +2.0    81.23  81.40  -0.17  97.2         1         -0.010  -0.014  115.9  114.5  0.170  0.172  >2.498  2.772
sf_3v3_27          70.1   70.7   -0.8    91.72  91.47  +0.25  4.440  4.395  +1.0    76.78  76.96  -0.18  98.9         1         0.001   -0.002  116.6  115.6  0.302  0.292  >2.198  2.470
fs_3v3_27          69.0   69.5   -0.7    91.10  90.92  +0.18  4.313  4.287  +0.6    77.50  77.55  -0.05  99.0         1         0.001   -0.002  115.7  115.4  0.219  0.208  >2.198  2.412
=================  =====  =====  ======  =====  =====  =====  =====  =====  ======  =====  =====  =====  ===========  ========  ======  ======  =====  =====  =====  =====  ======  =====

Offset sigma at tt over 30 mismatch samples: tool 1.112 mV, signoff sim 1.3469 mV.

Each row's worst figure, where it fell and its status, as signoff sim wrote them in its table:

====================  =============================  ============  =======================  =================================
row                   limit                          worst         where                    status
====================  =============================  ============  =======================  =================================
dc_gain               at least 70 dB                 89.081 dB     ff_2v7_125               met on the schematic
unity_gain_frequency  at least 3 MHz                 3.2737 MHz    ss_2v7_125               met on the schematic
phase_margin          at least 55 deg                72.308 deg    ff_2v7_125               met on the schematic
supply_current        at most 250 uA                 102.4 uA      ss_3v6_125_rcfast        met on the schematic
psrr_10k              at least 55 dB                 96.335 dB     ss_2v7_125               met on the schematic
start_up              at least 1                     1             tt                       met on the schematic
psrr_vss_10k          at least 55 dB                 50.711 dB     ss_2v7_125               missed on the schematic (stretch)
systematic_offset     at least -0.5, at most 0.5 mV  -0.025819 mV  ff_3v6_m40               met on the schematic (stretch)
cmrr_1k               at least 70 dB                 110.52 dB     ff_3v6_m40               met on the schematic (stretch)
input_range_low       at most 0.9 V                  0.382 V       ss_3v6_125_rcfast        met on the schematic (stretch)
input_range_high      at least 1.5 V                 1.776 V       ss_2v7_m40               met on the schematic (stretch)
offset_sigma          at most 2 mV                   1.3469 mV     tt, sigma of 30 samples  met on the schematic
====================  =============================  ============  =======================  =================================

``tests/cases/hand_design.spice``, with the bench runs in ``build/corner_table/hand_design``:

=================  =====  =====  ======  =====  =====  =====  =====  =====  ======  =====  =====  =====  ===========  ========  ======  ======  ====  =====  =====  =====  ======  =====
..                 idd uA                gain dB              ugf MHz               pm deg               psrr 10k dB  start_up  vos mV          cmrr 1k dB   range low V   range high V
-----------------  --------------------  -------------------  --------------------  -------------------  -----------  --------  --------------  -----------  ------------  -------------
corner             tool   bench  diff %  tool   bench  diff   tool   bench  diff %  tool   bench  diff   bench        bench     tool    bench   tool  bench  tool   bench  tool    bench
=================  =====  =====  ======  =====  =====  =====  =====  =====  ======  =====  =====  =====  ===========  ========  ======  ======  ====  =====  =====  =====  ======  =====
tt                 126.3  126.8  -0.4    95.26  95.32  -0.06  4.576  4.545  +0.7    68.55  68.60  -0.05  90.9         1         -0.595  -0.597  70.1  70.0   0.877  0.872  >2.198  2.266
ss_2v7_125         134.1  134.2  -0.1    87.81  87.89  -0.07  3.486  3.446  +1.1    69.86  70.02  -0.17  80.4         1         -1.156  -1.163  61.4  61.2   1.142  1.154  1.482   1.480
ss_2v7_m40         93.2   93.6   -0.4    98.51  98.44  +0.07  4.056  4.018  +1.0    71.33  71.24  +0.10  92.1         1         -0.372  -0.371  76.1  76.1   0.660  0.664  >1.598  1.658
ff_3v6_m40         129.7  130.8  -0.8    97.65  97.62  +0.03  6.002  5.971  +0.5    66.00  65.99  +0.01  93.2         1         -0.457  -0.453  73.9  73.9   0.732  0.742  >2.498  2.650
ff_2v7_125         175.1  175.2  -0.1    81.08  81.22  -0.14  4.962  4.887  +1.5    63.64  64.05  -0.41  75.5         1         -1.762  -1.803  57.9  57.6   none   none   none    none
ss_3v6_125_rcfast  187.8  188.1  -0.2    83.40  83.42  -0.02  4.937  4.867  +1.4    63.65  64.05  -0.40  77.2         1         -1.873  -1.898  52.8  52.5   none   none   none    none
ff_3v6_m40_rcslow  113.6  112.5  +0.9    97.79  97.81  -0.02  4.811  4.757  +1.1    74.25  73.80  +0.45  75.7         1         -0.418  -0.410  75.3  75.6   0.688  0.690  >2.498  2.676
sf_3v3_27          127.7  128.1  -0.4    95.44  95.51  -0.07  4.638  4.603  +0.8    68.15  68.22  -0.07  90.5         1         -0.611  -0.611  68.7  68.6   0.927  0.934  >2.198  2.294
fs_3v3_27          125.1  125.4  -0.3    94.98  95.06  -0.08  4.519  4.484  +0.8    68.96  69.00  -0.04  91.3         1         -0.586  -0.588  71.6  71.4   0.799  0.808  >2.198  2.236
=================  =====  =====  ======  =====  =====  =====  =====  =====  ======  =====  =====  =====  ===========  ========  ======  ======  ====  =====  =====  =====  ======  =====

Offset sigma at tt over 30 mismatch samples: tool 1.005 mV, signoff sim 0.93905 mV.

Each row's worst figure, where it fell and its status, as signoff sim wrote them in its table:

====================  =============================  ==========  =======================  =================================
row                   limit                          worst       where                    status
====================  =============================  ==========  =======================  =================================
dc_gain               at least 70 dB                 81.217 dB   ff_2v7_125               met on the schematic
unity_gain_frequency  at least 3 MHz                 3.4463 MHz  ss_2v7_125               met on the schematic
phase_margin          at least 55 deg                64.051 deg  ss_3v6_125_rcfast        met on the schematic
supply_current        at most 250 uA                 188.14 uA   ss_3v6_125_rcfast        met on the schematic
psrr_10k              at least 55 dB                 75.493 dB   ff_2v7_125               met on the schematic
start_up              at least 1                     1           tt                       met on the schematic
psrr_vss_10k          at least 55 dB                 51.003 dB   ss_3v6_125_rcfast        missed on the schematic (stretch)
systematic_offset     at least -0.5, at most 0.5 mV  -1.8979 mV  ss_3v6_125_rcfast        missed on the schematic (stretch)
cmrr_1k               at least 70 dB                 52.461 dB   ss_3v6_125_rcfast        missed on the schematic (stretch)
input_range_low       at most 0.9 V                                                       not measured (stretch)
input_range_high      at least 1.5 V                                                      not measured (stretch)
offset_sigma          at most 2 mV                   0.93905 mV  tt, sigma of 30 samples  met on the schematic
====================  =============================  ==========  =======================  =================================

The input range is shown as none for the cmrr at ff_2v7_125: cmrr: the gain error does not leave 0.1 percent on both sides of vcm within the sweeps, so no input range (see build/corner_table/hand_design/corners/spec/cmrr/ff_2v7_125/run.log).

The input range is shown as none for the cmrr at ss_3v6_125_rcfast: cmrr: the gain error does not leave 0.1 percent on both sides of vcm within the sweeps, so no input range (see build/corner_table/hand_design/corners/spec/cmrr/ss_3v6_125_rcfast/run.log).

``tests/cases/fast_crossover.spice``, with the bench runs in ``build/corner_table/fast_crossover``:

=================  =====  =====  ======  =====  =====  =====  ======  ======  ======  =====  =====  =====  ===========  ========  ======  ======  =====  =====  =====  =====  ======  =====
..                 idd uA                gain dB              ugf MHz                 pm deg               psrr 10k dB  start_up  vos mV          cmrr 1k dB    range low V   range high V
-----------------  --------------------  -------------------  ----------------------  -------------------  -----------  --------  --------------  ------------  ------------  -------------
corner             tool   bench  diff %  tool   bench  diff   tool    bench   diff %  tool   bench  diff   bench        bench     tool    bench   tool   bench  tool   bench  tool    bench
=================  =====  =====  ======  =====  =====  =====  ======  ======  ======  =====  =====  =====  ===========  ========  ======  ======  =====  =====  =====  =====  ======  =====
tt                 125.3  125.9  -0.5    91.45  91.24  +0.20  8.680   8.599   +0.9    63.74  64.11  -0.37  105.5        1         0.001   -0.004  116.3  114.6  0.262  0.246  >2.198  2.442
ss_2v7_125         133.7  134.0  -0.2    90.43  90.27  +0.16  6.606   6.553   +0.8    66.79  67.10  -0.31  102.7        1         0.028   0.025   103.3  123.4  0.352  0.362  >1.598  1.864
ss_2v7_m40         90.8   91.8   -1.0    92.74  92.46  +0.28  7.717   7.587   +1.7    66.79  67.31  -0.52  103.8        1         -0.007  -0.012  111.6  110.2  0.189  0.166  >1.598  1.776
ff_3v6_m40         127.0  128.6  -1.2    91.75  91.52  +0.23  11.317  11.220  +0.9    58.91  59.36  -0.45  105.5        1         -0.022  -0.029  111.6  109.9  0.202  0.180  >2.498  2.742
ff_2v7_125         173.3  173.4  -0.1    89.25  89.10  +0.15  9.313   9.224   +1.0    58.20  58.51  -0.31  104.5        1         0.014   0.010   105.2  111.2  0.362  0.374  >1.598  1.910
ss_3v6_125_rcfast  184.0  184.8  -0.4    90.02  89.84  +0.17  9.293   9.233   +0.7    58.61  58.96  -0.35  104.2        1         0.008   0.004   110.4  117.6  0.381  0.382  >2.498  2.704
ff_3v6_m40_rcslow  95.9   97.5   -1.7    92.14  91.86  +0.29  8.407   8.275   +1.6    67.73  68.23  -0.50  103.8        1         -0.011  -0.016  115.9  113.8  0.170  0.170  >2.498  2.772
sf_3v3_27          126.1  127.0  -0.7    91.72  91.50  +0.21  8.763   8.692   +0.8    63.29  63.73  -0.44  105.5        1         0.001   -0.004  116.6  114.6  0.302  0.290  >2.198  2.470
fs_3v3_27          124.1  124.9  -0.6    91.09  90.96  +0.14  8.541   8.502   +0.5    64.22  64.49  -0.28  105.5        1         0.001   -0.004  115.7  114.6  0.219  0.206  >2.198  2.412
=================  =====  =====  ======  =====  =====  =====  ======  ======  ======  =====  =====  =====  ===========  ========  ======  ======  =====  =====  =====  =====  ======  =====

Offset sigma at tt over 30 mismatch samples: tool 0.761 mV, signoff sim 0.92764 mV.

Each row's worst figure, where it fell and its status, as signoff sim wrote them in its table:

====================  =============================  ============  =======================  ==============================
row                   limit                          worst         where                    status
====================  =============================  ============  =======================  ==============================
dc_gain               at least 70 dB                 89.102 dB     ff_2v7_125               met on the schematic
unity_gain_frequency  at least 3 MHz                 6.5535 MHz    ss_2v7_125               met on the schematic
phase_margin          at least 55 deg                58.508 deg    ff_2v7_125               met on the schematic
supply_current        at most 250 uA                 184.75 uA     ss_3v6_125_rcfast        met on the schematic
psrr_10k              at least 55 dB                 102.71 dB     ss_2v7_125               met on the schematic
start_up              at least 1                     1             tt                       met on the schematic
psrr_vss_10k          at least 55 dB                 57.271 dB     ss_2v7_125               met on the schematic (stretch)
systematic_offset     at least -0.5, at most 0.5 mV  -0.028849 mV  ff_3v6_m40               met on the schematic (stretch)
cmrr_1k               at least 70 dB                 109.88 dB     ff_3v6_m40               met on the schematic (stretch)
input_range_low       at most 0.9 V                  0.382 V       ss_3v6_125_rcfast        met on the schematic (stretch)
input_range_high      at least 1.5 V                 1.776 V       ss_2v7_m40               met on the schematic (stretch)
offset_sigma          at most 2 mV                   0.92764 mV    tt, sigma of 30 samples  met on the schematic
====================  =============================  ============  =======================  ==============================
