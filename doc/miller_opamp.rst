miller_opamp
============

``miller_opamp`` is a two-stage Miller-compensated amplifier on the IHP SG13G2 3.3 V devices. It is the error amplifier of the on-chip 2:1 switched-capacitor converter and runs from 2.7 to 3.6 V over -40 to 125 C with a 10 pF load. It carries its own constant-gm bias and start-up, so it needs only a supply. Its devices are sized by ``bin/dewmoc size`` from ``designs/miller_opamp.design``, and the schematic and the layout are both built from the sizes file that the tool writes.

Ports
-----

=====  =========  ========================================
port   direction  meaning
=====  =========  ========================================
INP    input      non-inverting input
INN    input      inverting input
OUT    output     amplifier output, 10 pF load
VDD    supply     2.7 to 3.6 V
VSS    supply     ground and substrate
=====  =========  ========================================

Operating conditions
--------------------

=====================  ====================================================================================================================================================================================================
condition              range
=====================  ====================================================================================================================================================================================================
supply VDD             2.7 to 3.6 V
temperature            -40 to 125 C
load at OUT            10 pF
input common mode      1.2 V, the vcm of every corner
source at INP and INN  INP driven from an ideal source in every bench, and INN tied to OUT, directly or through the loop and cmrr benches' ideal test source, except in the step and swing benches' gain-of-minus-one stage
=====================  ====================================================================================================================================================================================================

Locked corners
--------------

==================  =======  =====  ======  =========  ==========
corner              process  VDD    temp    resistors  capacitors
==================  =======  =====  ======  =========  ==========
tt                  tt       3.3 V  27 C    typ        typ
ss_2v7_125          ss       2.7 V  125 C   wcs        wcs
ss_2v7_m40          ss       2.7 V  -40 C   wcs        wcs
ff_3v6_m40          ff       3.6 V  -40 C   bcs        bcs
ff_2v7_125          ff       2.7 V  125 C   bcs        bcs
ss_3v6_125_rcfast   ss       3.6 V  125 C   bcs        bcs
ff_3v6_m40_rcslow   ff       3.6 V  -40 C   wcs        wcs
sf_3v3_27           sf       3.3 V  27 C    typ        typ
fs_3v3_27           fs       3.3 V  27 C    typ        typ
==================  =======  =====  ======  =========  ==========

Characteristics
---------------

Every figure below comes from ``make signoff`` (``signoff run signoff/miller_opamp.toml``) at commit 883d824, which ended in SIGNOFF PASS. Each row was simulated at the nine locked corners on the netlist that Magic extracted from the layout with RC parasitics (291.9 fF of wiring), by the plain ngspice decks under ``benches/``. CACE was not run. The offset sigma is the standard deviation of 30 mismatch samples at tt. The tool's predictions are those of ``designs/miller_opamp.sizes`` (written by ``bin/dewmoc size`` at commit ae242b2) at the corner where the row fell, and the tool gives none for the rows marked n/a.

========================  ==================  ============  ==================  =============
row                       limit               worst         corner              tool
========================  ==================  ============  ==================  =============
dc_gain                   at least 70 dB      89.08 dB      ff_2v7_125          89.26 dB
unity_gain_frequency      at least 3 MHz      3.273 MHz     ss_2v7_125          3.303 MHz
phase_margin              at least 55 deg     71.62 deg     ff_2v7_125          72.20 deg
supply_current            at most 250 uA      101.8 uA      ss_3v6_125_rcfast   101.9 uA
offset_sigma              at most 2 mV        1.025 mV      tt, 30 samples      1.112 mV
psrr_10k                  at least 55 dB      97.68 dB      ss_2v7_125          n/a
start_up                  at least 1          1             all nine            n/a
slew_rise (stretch)       at least 2 V/us     2.467 V/us    ss_2v7_m40          n/a
slew_fall (stretch)       at least 2 V/us     3.048 V/us    ss_2v7_m40          n/a
input_noise (stretch)     at most 40 nV/rtHz  36.14         ss_2v7_125          n/a
swing_low (stretch)       at most 0.3 V       0.112 V       ss_3v6_125_rcfast   n/a
swing_high (stretch)      at most 0.3 V       0.113 V       ss_3v6_125_rcfast   n/a
psrr_vss_10k (stretch)    at least 55 dB      50.69 dB      ss_2v7_125          n/a
systematic_offset (s.)    -0.5 to 0.5 mV      0.0267 mV     ss_2v7_125          0.028 mV
cmrr_1k (stretch)         at least 70 dB      110.2 dB      ff_3v6_m40          111.6 dB
input_range_low (s.)      at most 0.9 V       0.380 V       ss_3v6_125_rcfast   0.381 V
input_range_high (s.)     at least 1.5 V      1.776 V       ss_2v7_m40          over 1.598 V
========================  ==================  ============  ==================  =============

Every binding row is met at every corner, and every stretch row but the VSS rejection, which is missed at eight of the nine corners and stands on ``signoff/pending``. The tool's upper input range is a bound, because the tail leaves its device tables first. DRC found no violation in the kit's KLayout deck (density and antenna rules are not run by the check), and LVS matched all 17 devices and the five ports.

The loop figures and the supply current at each corner, extracted beside the tool's prediction:

==================  =====  ======  =====  ======  =====  ======  =====  ======
..                  gain (dB)      ugf (MHz)      pm (deg)       idd (uA)
------------------  -------------  -------------  -------------  -------------
corner              run    tool    run    tool    run    tool    run    tool
==================  =====  ======  =====  ======  =====  ======  =====  ======
tt                  91.21  91.45   4.340  4.392   76.60  77.14   69.7   69.6
ss_2v7_125          90.23  90.44   3.273  3.303   78.52  79.02   73.8   74.0
ss_2v7_m40          92.41  92.75   3.814  3.897   79.25  79.72   50.8   50.5
ff_3v6_m40          91.49  91.76   5.747  5.822   73.13  73.72   71.5   70.9
ff_2v7_125          89.08  89.26   4.682  4.737   71.62  72.20   95.4   95.8
ss_3v6_125_rcfast   89.83  90.02   4.675  4.718   71.72  72.31   101.8  101.9
ff_3v6_m40_rcslow   91.81  92.15   4.185  4.267   80.79  81.23   54.5   53.8
sf_3v3_27           91.47  91.72   4.393  4.440   76.30  76.78   70.3   70.1
fs_3v3_27           90.92  91.10   4.285  4.313   76.91  77.50   69.1   69.0
==================  =====  ======  =====  ======  =====  ======  =====  ======

The run reads the gain 0.18 to 0.34 dB, the crossover 0.6 to 2.1 percent and the margin 0.44 to 0.59 degrees under the tool's prediction.

The other rows at each corner, from the same run:

==================  =====  ========  ======  ======  =====  =====  =====  =======  =====  =====  =====
corner              psrr   psrr_vss  rise    fall    noise  low    high   vos      cmrr   range  range
                    (dB)   (dB)      (V/us)  (V/us)  (nV)   (V)    (V)    (mV)     (dB)   low V  high V
==================  =====  ========  ======  ======  =====  =====  =====  =======  =====  =====  =====
tt                  100.6  53.21     3.53    4.46    27.81  0.076  0.084  -0.0010  114.9  0.246  2.442
ss_2v7_125          97.68  50.69     3.62    3.97    36.14  0.098  0.091  0.0267   122.0  0.360  1.862
ss_2v7_m40          98.94  51.92     2.47    3.05    24.64  0.057  0.060  -0.0087  110.6  0.168  1.776
ff_3v6_m40          101.3  55.85     3.59    5.16    21.74  0.063  0.077  -0.0248  110.2  0.182  2.742
ff_2v7_125          100.7  54.21     5.10    6.46    32.51  0.108  0.098  0.0118   110.6  0.374  1.910
ss_3v6_125_rcfast   99.16  54.22     5.43    6.75    33.12  0.112  0.113  0.0064   116.2  0.380  2.704
ff_3v6_m40_rcslow   98.50  52.55     2.60    3.21    23.47  0.057  0.085  -0.0128  114.2  0.170  2.774
sf_3v3_27           100.5  53.34     3.56    4.50    27.50  0.076  0.082  -0.0011  114.9  0.290  2.470
fs_3v3_27           100.6  53.07     3.51    4.41    28.13  0.076  0.085  -0.0006  114.9  0.206  2.412
==================  =====  ========  ======  ======  =====  =====  =====  =======  =====  =====  =====

The slopes rise and fall are the step bench's 20 to 80 percent slopes of a 1 V output step of the gain-of-minus-one stage (100 kOhm in and in feedback, INP at vcm) driven from an ideal source, noise is the input-referred density at 100 kHz, low and high are the swing bench's distances from VSS and to VDD where the incremental gain of a gain-of-minus-one stage has moved 1 percent from its value at vcm, vos is the offset without mismatch, and the range is the follower's input range within 0.1 percent of gain error. In that stage the rising edge is the slower one, and it is slowest at ss_2v7_m40 and ff_3v6_m40_rcslow, where the core current is lowest.

The start-up bench runs three transients at each corner: VDD ramped from 0 V in 1 us, in 1 ms, and held at full value from a forced zero-current state. Each run must end with the supply current within 10 percent of the same deck's operating point at full VDD and OUT within 10 mV of INP. In the forced run the initial operating point holds nbias, tail, mir, n1 and OUT at VSS and pbias and su at VDD, and the run prints no figure unless each reads its forced value within 5 mV at t = 0. The layout labels these nodes with their schematic names, so the same deck serves the schematic and the extracted netlist.

Faults
------

Six planted faults were caught in the same run. Each patch is applied by signoff to a copy, which is rebuilt and checked. The two faults of the sizes file change the schematic and the layout alike, and the tool's fault margins (``doc/tool_report.txt``) predict each catch:

=============================  =======================================  ====================================  ====================================
fault                          patch                                    tool's prediction                     sign-off run, extracted
=============================  =======================================  ====================================  ====================================
cc_area_halved                 Cc at 29.31 um square, half its area     48.69 deg at ff_2v7_125               47.77 deg at ff_2v7_125
second_stage_halved            XMN5 and XMP6 at half their fingers      51.77 deg at ss_3v6_125_rcfast        51.33 deg at ss_3v6_125_rcfast
second_stage_halved_crossover  the same patch, crossover row            2.692 MHz at ss_2v7_125               2.670 MHz at ss_2v7_125
start_up_disabled              XMS1's drain left open                   n/a                                   start_up 0 at all nine corners
extblock_missing               no EXTBlock over the resistors           n/a                                   caught by LVS, no rppd extracted
miller_factor_dropped          p1 in the tool without Miller's factor   n/a                                   the tool's proof fails
=============================  =======================================  ====================================  ====================================

Crossings
---------

The nine locked corners leave out most combinations of process, supply, temperature and passive corner. ``crossings/run`` runs the bench of every binding row on the extracted netlist at 180 crossings: each of the five processes at 2.7 and 3.6 V and at -40 and 125 C, against every pair of resistor and capacitor corners, with 30 mismatch samples for the offset at each. ``doc/crossings.rst`` copies each row's worst figure, the crossing where it fell and its status from the tables that ``signoff sim`` wrote. In the run of commit d8aa377, whose design is the one signed off at commit 883d824, every binding row was met at all 180 crossings:

======================  ===============  ===========  ========================  ======
row                     limit            worst        crossing                  status
======================  ===============  ===========  ========================  ======
dc_gain                 at least 70 dB   89.07 dB     x_ff_2v7_125_rbcs_cwcs    met
unity_gain_frequency    at least 3 MHz   3.273 MHz    x_ss_2v7_125_rwcs_cwcs    met
phase_margin            at least 55 deg  71.10 deg    x_sf_2v7_125_rbcs_cbcs    met
supply_current          at most 250 uA   101.8 uA     x_ss_3v6_125_rbcs_ctyp    met
offset_sigma            at most 2 mV     1.080 mV     x_fs_2v7_125_rwcs_ctyp    met
psrr_10k                at least 55 dB   95.65 dB     x_sf_3v6_125_rwcs_cwcs    met
start_up                at least 1       1            x_tt_2v7_m40_rtyp_ctyp    met
======================  ===============  ===========  ========================  ======

The worst crossover falls at the locked corner ss_2v7_125 itself. The worst supply current, 101.8 uA, falls at the crossing that differs from the locked ss_3v6_125_rcfast only in its typical capacitors, which do not set the current, and matches that corner. The worst margin falls 0.52 degrees under that of the locked ff_2v7_125. The VSS rejection, a stretch row, reads 50.67 dB at its worst crossing (x_fs_2v7_125_rwcs_cwcs) and is below 55 dB at 168 of the 180. The systematic offset, also a stretch row, stays within 0.029 mV at every crossing.

Circuit
-------

A constant-gm bias core (XMN1, XMN2 with four times the width, XRB in XMN2's source, PMOS mirror XMP1 and XMP2) sets a branch current I_B of 2.52 uA at tt and a transconductance that tracks 1/R. Every other current is a PMOS copy of I_B with the same 4 um by 2 um finger: the tail XMP3 has 5 fingers and the second-stage load XMP6 has 20.

The first stage is a PMOS pair (XMP4, XMP5) in an n-well of its own, tied to the tail, with an NMOS mirror load (XMN3, XMN4). Its output is node n1. The mirror is sized so that its diode voltage at half the tail current equals the driver's gate voltage at its current, which holds the systematic offset, the common-mode rejection and the low end of the input range. The second stage is the NMOS driver XMN5 with the PMOS current-source load XMP6, so VDD ripple reaches OUT only through the high output impedance of XMP6. Cc (XCC, cap_cmim) and the nulling resistor Rz (XRZ, rppd) run in series from n1 to OUT, with Cc's bottom plate on n1. Rz is made of the same rppd as the bias resistor, so it tracks 1/gm2 over process and temperature and holds the zero in the left half plane.

The start-up leg keeps the bias out of its zero-current state. The long PMOS XMS3 pulls node su high while the core is off, and XMS1 then pulls pbias down until the core conducts. Once nbias rises, XMS2 pulls su to VSS and XMS1 turns off. While the amplifier runs, XMS3 draws 1.53 uA at tt, 0.68 uA at ss_2v7_125 and 2.42 uA at ff_3v6_m40 (op runs of ``netlist/miller_opamp.spice`` by ``benches/operating_point.sh CORNER`` at commit 5caec9c, whose netlist is the one signed off at commit 883d824).

======  ============  ==========  ======  =======  ================================
device  type          w (um)      l (um)  fingers  role
======  ============  ==========  ======  =======  ================================
XMP1    sg13_hv_pmos  4           2       1        bias mirror
XMP2    sg13_hv_pmos  4           2       1        bias mirror, diode
XMN1    sg13_hv_nmos  8           2       2        bias core, diode
XMN2    sg13_hv_nmos  32          2       8        bias core, K = 4
XRB     rppd          1           107.3   bar 0    bias resistor, 27.6 kOhm (tt)
XMS3    sg13_hv_pmos  0.5         30      1        start-up pull-up
XMS2    sg13_hv_nmos  8           1       1        start-up, senses nbias
XMS1    sg13_hv_nmos  1           1       1        start-up, pulls pbias low
XMP3    sg13_hv_pmos  20          2       5        tail, 5 I_B
XMP4    sg13_hv_pmos  60.64       2.5     16       input pair (INN)
XMP5    sg13_hv_pmos  60.64       2.5     16       input pair (INP)
XMN3    sg13_hv_nmos  13.4        4       4        mirror, diode
XMN4    sg13_hv_nmos  13.4        4       4        mirror
XMP6    sg13_hv_pmos  80          2       20       second-stage load, 20 I_B
XMN5    sg13_hv_nmos  31.6        1       8        second-stage driver
XCC     cap_cmim      41.45       41.45            Cc, 2.59 pF (tt)
XRZ     rppd          1           33.46   bar 0    Rz, 8.67 kOhm (tt)
======  ============  ==========  ======  =======  ================================

I_B, the resistances and Cc at tt are the tool's, from ``doc/tool_report.txt``. The note on the sizing tool gives the search that chose these sizes.

Layout
------

The layout is drawn by ``layout/miller_opamp.tcl`` with the kit's Magic device generators from the device lines of ``designs/miller_opamp.sizes``, and measures 265.2 um by 42.7 um (11317 um2). From left to right it holds the bias and start-up devices, the first stage, Cc as one 41.45 um plate, and the second stage with Rz above it. A VSS rail with a p+ tap strip runs along the bottom and a VDD rail along the top. The resistors are drawn without contact bars and with EXTBlock over their poly. Every port and the inner nets nbias, pbias, su, tail, mir, n1, cz and src are labelled on metal in the top cell.

The pair row has room for its 32 fingers and a dummy at each end, the first stage has 2.5 um on each side for the guard rings, and n1 runs on Metal3 in a corridor kept free of Metal2 and Metal4 for the shield.

Known limitations
-----------------

A resistance in series with INP, or between OUT and INN, forms a pole with the input pair's gate capacitance inside the loop and lowers the phase margin and the crossover, so a reference or feedback divider of high output resistance can take the phase margin under its limit.

The VSS rejection at 10 kHz misses its stretch limit of 55 dB at eight corners, by most at ss_2v7_125 (50.69 dB). VSS ripple reaches the gate of XMN5 through Cc, so the rejection follows the loop gain at 10 kHz, about the crossover over 10 kHz, and only a higher crossover, at a cost in current, would meet it in this topology.

The input pair is not drawn in common centroid, and the first stage has no guard ring and n1 no shield yet. The offset sigma of 1.025 mV is the kit's mismatch model alone and holds no process gradient.

The input noise at ss_2v7_125 (36.14 nV/rtHz) keeps about 10 percent to its stretch limit, and the crossover at the same corner keeps 9 percent.
