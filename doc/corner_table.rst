Made by ``tclsh doc/corner_table.tcl netlist/miller_opamp.spice netlist/miller_opamp_tool.spice doc/corner_table.rst`` at commit dc6e342. The tool's figures come from ``::dewmoc::circuit::evaluate`` at each corner of ``signoff/miller_opamp.limits.toml``, the bench figures from ``signoff sim --schematic`` of the op, loop, offset, psrr, startup and cmrr benches without mismatch and of the offset bench at tt with 30 mismatch samples. A difference is the tool's figure less the bench's, relative to the bench's for idd and ugf. ``*`` marks a difference outside the tool's agreement bounds, 10 percent for idd and ugf, 1 dB for gain and 3 degrees for margin. ``!`` marks a bench figure that misses its binding limit, ``~`` one that misses only a stretch limit. n/a stands where the tool gives no figure, and a tool range edge with < or > is a bound, where the tail leaves the device tables before the gain error reaches 0.1 percent.

``netlist/miller_opamp.spice``, with the bench runs in ``build/corner_table/miller_opamp``:

=================  =====  =====  ======  =====  =====  =====  =====  =====  ======  ====  =====  ====  ===========  ========  ======  ========  ====  ======  =====  =======  ======  =======
..                 idd uA                gain dB              ugf MHz               pm deg             psrr 10k dB  start_up  vos mV            cmrr 1k dB    range low V     range high V
-----------------  --------------------  -------------------  --------------------  -----------------  -----------  --------  ----------------  ------------  --------------  ---------------
corner             tool   bench  diff %  tool   bench  diff   tool   bench  diff %  tool  bench  diff  bench        bench     tool    bench     tool  bench   tool   bench    tool    bench
=================  =====  =====  ======  =====  =====  =====  =====  =====  ======  ====  =====  ====  ===========  ========  ======  ========  ====  ======  =====  =======  ======  =======
tt                 126.3  126.8  -0.4    95.26  95.32  -0.06  4.554  4.545  +0.2    70.3  68.6   +1.7  90.9         1         -0.595  -0.597 ~  70.1  70.0    0.877  0.872    >2.198  2.266
ss_2v7_125         134.1  134.2  -0.1    87.81  87.89  -0.07  3.471  3.446  +0.7    71.4  70.0   +1.3  80.4         1         -1.156  -1.163 ~  61.4  61.2 ~  1.142  1.154 ~  1.482   1.480 ~
ss_2v7_m40         93.2   93.6   -0.4    98.51  98.44  +0.07  4.039  4.018  +0.5    72.9  71.2   +1.6  92.1         1         -0.372  -0.371    76.1  76.1    0.660  0.664    >1.598  1.658
ff_3v6_m40         129.7  130.8  -0.8    97.65  97.62  +0.03  5.967  5.971  -0.1    68.1  66.0   +2.1  93.2         1         -0.457  -0.453    73.9  73.9    0.732  0.742    >2.498  2.650
ff_2v7_125         175.1  175.2  -0.1    81.08  81.22  -0.14  4.933  4.887  +0.9    65.8  64.1   +1.7  75.5         1         -1.762  -1.803 ~  57.9  57.6 ~  none   none ~   none    none ~
ss_3v6_125_rcfast  187.8  188.1  -0.2    83.40  83.42  -0.02  4.909  4.867  +0.9    65.6  64.1   +1.6  77.2         1         -1.873  -1.898 ~  52.8  52.5 ~  none   none ~   none    none ~
ff_3v6_m40_rcslow  113.6  112.5  +0.9    97.79  97.81  -0.02  4.788  4.757  +0.6    76.0  73.8   +2.1  75.7         1         -0.418  -0.410    75.3  75.6    0.688  0.690    >2.498  2.676
sf_3v3_27          127.7  128.1  -0.4    95.44  95.51  -0.07  4.615  4.603  +0.3    69.9  68.2   +1.7  90.5         1         -0.611  -0.611 ~  68.7  68.6 ~  0.927  0.934 ~  >2.198  2.294
fs_3v3_27          125.1  125.4  -0.3    94.98  95.06  -0.08  4.497  4.484  +0.3    70.7  69.0   +1.7  91.3         1         -0.586  -0.588 ~  71.6  71.4    0.799  0.808    >2.198  2.236
=================  =====  =====  ======  =====  =====  =====  =====  =====  ======  ====  =====  ====  ===========  ========  ======  ========  ====  ======  =====  =======  ======  =======

Offset sigma at tt over 30 mismatch samples: tool 1.005 mV, bench 0.939 mV against at most 2 mV (signoff sim printed 0.9390516 mV for the row offset_sigma).

The input range is shown as none for the cmrr at ff_2v7_125: cmrr: the gain error does not leave 0.1 percent on both sides of vcm within the sweeps, so no input range (see build/corner_table/miller_opamp/corners/spec/cmrr/ff_2v7_125/run.log).

The input range is shown as none for the cmrr at ss_3v6_125_rcfast: cmrr: the gain error does not leave 0.1 percent on both sides of vcm within the sweeps, so no input range (see build/corner_table/miller_opamp/corners/spec/cmrr/ss_3v6_125_rcfast/run.log).

``netlist/miller_opamp_tool.spice``, with the bench runs in ``build/corner_table/miller_opamp_tool``:

=================  ====  =====  ======  =====  =====  =====  =====  =====  ======  ====  =====  ====  ===========  ========  ======  ======  =====  =====  =====  =====  ======  =====
..                 idd uA               gain dB              ugf MHz               pm deg             psrr 10k dB  start_up  vos mV          cmrr 1k dB    range low V   range high V
-----------------  -------------------  -------------------  --------------------  -----------------  -----------  --------  --------------  ------------  ------------  -------------
corner             tool  bench  diff %  tool   bench  diff   tool   bench  diff %  tool  bench  diff  bench        bench     tool    bench   tool   bench  tool   bench  tool    bench
=================  ====  =====  ======  =====  =====  =====  =====  =====  ======  ====  =====  ====  ===========  ========  ======  ======  =====  =====  =====  =====  ======  =====
tt                 57.0  57.4   -0.7    91.45  91.14  +0.31  4.334  4.324  +0.2    67.6  65.4   +2.2  100.3        1         0.000   -0.005  116.5  114.1  0.262  0.246  >2.198  2.440
ss_2v7_125         60.4  60.5   -0.2    90.44  90.16  +0.27  3.308  3.303  +0.2    69.1  67.2   +1.9  97.6         1         0.027   0.023   103.4  120.4  0.352  0.360  >1.598  1.860
ss_2v7_m40         41.3  41.8   -1.2    92.74  92.34  +0.40  3.853  3.815  +1.0    69.8  68.0   +1.8  98.8         1         -0.007  -0.013  111.5  110.1  0.189  0.166  >1.598  1.774
ff_3v6_m40         58.2  59.1   -1.6    91.75  91.42  +0.34  5.643  5.640  +0.1    64.7  62.1   +2.6  101.1        1         -0.023  -0.030  111.5  109.8  0.202  0.180  >2.498  2.742
ff_2v7_125         78.2  78.3   -0.1    89.25  89.00  +0.25  4.654  4.644  +0.2    62.9  60.3   +2.6  100.4        1         0.013   0.008   105.3  110.2  0.362  0.374  >1.598  1.908
ss_3v6_125_rcfast  83.3  83.7   -0.5    90.02  89.75  +0.27  4.634  4.636  -0.0    62.8  60.4   +2.4  99.1         1         0.008   0.002   110.7  115.5  0.380  0.380  >2.498  2.702
ff_3v6_m40_rcslow  44.2  45.1   -2.1    92.14  91.74  +0.41  4.198  4.165  +0.8    71.6  69.7   +1.9  98.5         1         -0.011  -0.017  115.8  113.6  0.170  0.170  >2.498  2.772
sf_3v3_27          57.4  57.9   -0.9    91.72  91.40  +0.32  4.369  4.365  +0.1    67.2  65.0   +2.1  100.2        1         0.000   -0.005  116.9  114.1  0.302  0.290  >2.198  2.468
fs_3v3_27          56.4  56.9   -0.8    91.10  90.85  +0.25  4.273  4.281  -0.2    68.0  65.8   +2.3  100.3        1         0.001   -0.005  115.9  114.2  0.219  0.206  >2.198  2.410
=================  ====  =====  ======  =====  =====  =====  =====  =====  ======  ====  =====  ====  ===========  ========  ======  ======  =====  =====  =====  =====  ======  =====

Offset sigma at tt over 30 mismatch samples: tool 1.019 mV, bench 1.009 mV against at most 2 mV (signoff sim printed 1.009003 mV for the row offset_sigma).
