Design notes
============

The amplifier that sign-off passes is the one that ``bin/dewmoc size`` designs from ``designs/miller_opamp.design``. Until commit d868624 the signed-off block was an earlier design sized by hand from the starting budget of Dewmoc architecture (section The amplifier), whose netlist is kept as ``tests/cases/hand_design.spice`` for the tool's proof, its corner table and the cases that need its long mirror. These notes record what the runs of both designs found that the datasheet does not carry.

The tool's design
-----------------

The tool's first design (commit 15b9999, six tail and 14 second-stage units) met every binding row on the schematic, but its rising slew fell to 1.531 V/us at ss_2v7_m40 and 1.662 V/us at ff_3v6_m40_rcslow against the 2 V/us of the stretch row (``signoff sim signoff/miller_opamp.toml op loop offset psrr startup cmrr noise step swing --schematic --samples 0 -D schematic=netlist/miller_opamp_tool.spice`` at commit 04a284d). The hand design met that row with 4.70 V/us at its worst in the sign-off run of commit a280a75. The rising edge is set by the current of the PMOS load XMP6, and the tool has no slew model yet, so the design file holds the search to at least 20 second-stage units (``second_units_min``). The search then takes five tail units and 20 second-stage units, and the same run at commit 7dad415 gave 2.465 V/us at ss_2v7_m40, with every other row met as before except the VSS rejection.

The first sign-off run of the faults on the tool's layout (commit d868624) caught cc_area_halved, but not by the phase margin that the tool predicts. At eight corners the loop bench printed no margin, and at tt it read a crossover of 31.5 MHz. The extracted netlist of the faulted copy showed Cc's top plate on a net of its own: the TopMetal1 lead from Rz ran at the height of Rz, which the 41.45 um plate reaches and the faulted 29.31 um plate does not. The layout now runs the lead down onto the plate (commit 2ffb043), and ``tests/cases/fault_layouts_lvs.sh`` builds each fault of the sizes file and holds its layout to LVS, with a planted copy of the old lead that LVS must fail. A fault of a size can only be trusted when the layout follows the size and keeps its wiring.

The tool's fault margins (``doc/tool_report.txt`` at commit 2ffb043) predicted that halving the second stage also pulls the crossover under its limit at ss_2v7_125 (2.690 MHz against 3 MHz, with the loop bench on the schematic netlist of that commit, halved as the patch halves it, at 2.677 MHz), so the fault has two entries, one for each row. On the hand design the same fault would have missed the crossover limit by less (2.987 MHz predicted by ``bin/dewmoc report --netlist tests/cases/hand_design.spice`` at commit 5caec9c).

The proof on the transistor netlist agrees for p1, p2, the crossover and the margin on the tool's design at all three corners, but at ss_2v7_125 and ss_3v6_125_rcfast ngspice's .pz returns the zero of Rz and Cc only at one of its search's start points (-4.796e7 rad/s at ss_2v7_125 against the tool's -4.782e7, in the proof of commit d868624), with an imaginary part of exactly 1e8, so the proof's picker dropped it and took a right-half-plane zero near 4.8e8 rad/s. The proof now takes the zero from a rational fit of the .ac transfer at every corner, and in the proof of commit c0a1cf2 the tool lies within 0.3 percent of it at both corners. After the widths were put on the generator's grid, .pz lost the zero on the signed-off design at tt as well, which is why the fit replaced .pz for the zero at every corner rather than where .pz fails.

The earlier hand-sized design
-----------------------------

Circuit
~~~~~~~

A constant-gm bias core (XMN1, XMN2 with four times the width, XRB in XMN2's source, PMOS mirror XMP1 and XMP2) sets a branch current I_B of about 5 uA at tt and a transconductance that tracks 1/R. Every other current is a PMOS copy of I_B with the same 4 um by 2 um finger: the tail XMP3 has 4 fingers and the second-stage load XMP6 has 18.

The first stage is a PMOS pair (XMP4, XMP5) in an n-well of its own, tied to the tail, with an NMOS mirror load (XMN3, XMN4). Its output is node n1. The second stage is the NMOS driver XMN5 with the PMOS current-source load XMP6, so VDD ripple reaches OUT only through the high output impedance of XMP6. Cc (XCC, cap_cmim) and the nulling resistor Rz (XRZ, rppd) run in series from n1 to OUT, with Cc's bottom plate on n1. Rz is made of the same rppd as the bias resistor, so it tracks 1/gm2 over process and temperature and holds the zero in the left half plane.

The start-up leg keeps the bias out of its zero-current state. The long PMOS XMS3 pulls node su high while the core is off, and XMS1 then pulls pbias down until the core conducts. Once nbias rises, XMS2 pulls su to VSS and XMS1 turns off. While the amplifier runs, XMS3 draws 1.53 uA at tt, 0.68 uA at ss_2v7_125 and 2.42 uA at ff_3v6_m40 (op runs of the schematic netlist ``netlist/miller_opamp.spice`` by ``benches/operating_point.sh CORNER`` at commit 6ced4e4).

======  ============  ==========  ======  =======  ==============================
device  type          w (um)      l (um)  fingers  role
======  ============  ==========  ======  =======  ==============================
XMN1    sg13_hv_nmos  8           2       2        bias core, diode
XMN2    sg13_hv_nmos  32          2       8        bias core, K = 4
XRB     rppd          1           65      bar 0    bias resistor, 16.9 kOhm (tt)
XMP1    sg13_hv_pmos  4           2       1        bias mirror
XMP2    sg13_hv_pmos  4           2       1        bias mirror, diode
XMS1    sg13_hv_nmos  1           1       1        start-up, pulls pbias low
XMS2    sg13_hv_nmos  2           1       1        start-up, senses nbias
XMS3    sg13_hv_pmos  0.5         30      1        start-up pull-up
XMP3    sg13_hv_pmos  16          2       4        tail, 4 I_B
XMP4    sg13_hv_pmos  30          2.5     8        input pair (INN)
XMP5    sg13_hv_pmos  30          2.5     8        input pair (INP)
XMN3    sg13_hv_nmos  4           10      1        mirror, diode
XMN4    sg13_hv_nmos  4           10      1        mirror
XMN5    sg13_hv_nmos  20          1       4        second-stage driver
XMP6    sg13_hv_pmos  72          2       18       second-stage load, 18 I_B
XCC     cap_cmim      40 by 40                     Cc, 2.41 pF (tt)
XRZ     rppd          1           20      bar 0    Rz, 5.24 kOhm (tt)
======  ============  ==========  ======  =======  ==============================

The long, narrow mirror devices keep the mirror's share of the random offset small (gm3 is about 0.39 gm1), but at W/L 0.4 against 20 for the driver XMN5 they need far more gate voltage than XMN5 at their currents. That costs the common-mode rejection, the systematic offset and the low end of the input range, as the section on common-mode rejection shows. The hand calculation of the currents, poles, zero and phase margin, in the note on the hand calculation, is of this design.

Layout
~~~~~~

The layout is drawn by ``layout/miller_opamp.tcl`` with the kit's Magic device generators and measures 210.6 um by 41.2 um. From left to right it holds the bias and start-up devices, the first stage, Cc as one 40 um by 40 um plate, and the second stage with Rz above it. A VSS rail with a p+ tap strip runs along the bottom and a VDD rail along the top. The resistors are drawn without contact bars and with EXTBlock over their poly. Every port and the inner nets nbias, pbias, su, tail, mir, n1, cz and src are labelled on metal in the top cell.

The pair row had room for sixteen fingers and a dummy at each end, the first stage has 2.5 um on each side for the guard rings, and n1 runs on Metal3 in a corridor kept free of Metal2 and Metal4 for the shield. None of these three features was drawn.

Sign-off
~~~~~~~~

The figures below come from ``signoff run signoff/miller_opamp.toml`` inside ``.ci/run`` on a fresh clone of commit a280a75 with an empty HOME, which ended in SIGNOFF PASS. The same run of commit 079de49, whose cmrr bench refuses a non-physical state, gave the same figures and took 6 min 19 s on 8 cores. Every row was simulated at the nine locked corners on the netlist that Magic extracted from the layout with RC parasitics (213.7 fF and 437 resistors of wiring). The offset row is the standard deviation of 30 mismatch samples at tt. The plain ngspice decks under ``benches/`` made every figure. CACE was not run.

Since commit a280a75 the op, offset and psrr benches run at a reltol of 1e-5, as the cmrr and swing benches already did. At ngspice's default of 1e-3 Newton iteration can stop with OUT short of its solution, and a mismatch sample can then read a different offset from one extraction to the next, because each extraction names its nets differently. On the schematic, sample 263 of the tt draw reads 1.449 mV at the default and 0.871 mV at 1e-4 to 1e-7, and the sigma of 300 samples at tt falls from 0.984 to 0.980 mV (``signoff sim signoff/miller_opamp.toml offset --corner tt --schematic --samples 300`` with each tolerance). On the extracted netlist of the sign-off run of commit a280a75 the same 30 sample decks, rerun with ngspice at the default tolerance, give a sigma of 0.88836 mV against 0.88839 mV at 1e-5, and no sample moves by more than 1.3 uV. The sign-off runs of commits 40f8294 and 1a31d0e, at the default tolerance, read 0.88836 mV. ``tests/cases/offset_tolerance.sh`` holds sample 263 to 0.01 mV between the deck's tolerance and one a decade tighter, and shows the default moving it by 0.58 mV.

=======================  ==================  ===========  ==================  =====================
row                      limit               worst        corner              range over corners
=======================  ==================  ===========  ==================  =====================
dc_gain                  at least 70 dB      81.18 dB     ff_2v7_125          81.18 to 98.44
unity_gain_frequency     at least 3 MHz      3.437 MHz    ss_2v7_125          3.437 to 5.949
phase_margin             at least 55 deg     63.56 deg    ss_3v6_125_rcfast   63.56 to 73.45
supply_current           at most 250 uA      186.9 uA     ss_3v6_125_rcfast   93.0 to 186.9
offset_sigma             at most 2 mV        0.888 mV     tt, 30 samples
psrr_10k                 at least 55 dB      75.51 dB     ff_2v7_125          75.51 to 93.64
start_up                 at least 1          1            all nine            1 to 1
slew_rise (stretch)      at least 2 V/us     4.70 V/us    ss_2v7_m40          4.70 to 7.15
slew_fall (stretch)      at least 2 V/us     5.12 V/us    ss_2v7_m40          5.12 to 9.45
input_noise (stretch)    at most 40 nV/rtHz  32.46        ss_2v7_125          20.04 to 32.46
swing_low (stretch)      at most 0.3 V       0.179 V      ss_3v6_125_rcfast   0.061 to 0.179
swing_high (stretch)     at most 0.3 V       0.270 V      ss_3v6_125_rcfast   0.040 to 0.270
psrr_vss_10k (stretch)   at least 55 dB      51.03 dB     ss_3v6_125_rcfast   51.03 to 56.56
systematic_offset (s.)   -0.5 to 0.5 mV      -1.884 mV    ss_3v6_125_rcfast   -1.884 to -0.364
cmrr_1k (stretch)        at least 70 dB      52.53 dB     ss_3v6_125_rcfast   52.53 to 76.15
input_range_low (s.)     at most 0.9 V       none         ff_2v7_125, rcfast  0.662 to 1.154
input_range_high (s.)    at least 1.5 V      none         ff_2v7_125, rcfast  1.480 to 2.682
=======================  ==================  ===========  ==================  =====================

Every binding row is met at every corner. Five stretch rows are missed: the VSS rejection at eight corners, the systematic offset at six, the common-mode rejection at four, and both ends of the input range, which the cmrr bench cannot give at ff_2v7_125 and ss_3v6_125_rcfast and which misses its limit at ss_2v7_125 (1.154 and 1.480 V) and, at the low end, at sf_3v3_27 (0.934 V). In the table, "none" means that no 0.1 percent range exists at those two corners, and the range over corners is that of the seven corners with a value. ``signoff/pending`` listed each missed stretch row with its worst figure and corner. The section on common-mode rejection gives the cause of the last four. DRC found no violation in the kit's KLayout deck (density and antenna rules are not run by the check), and LVS matched all 17 devices and the five ports. Two planted faults were caught. start_up_disabled, which leaves the start-up leg's output open in the schematic and the layout, failed the start_up row at all nine corners. extblock_missing, which drops the EXTBlock mask hint from the layout, was caught by LVS, because without EXTBlock the extraction finds no rppd device at all. The kit's DRC raises no marker in that case.

The VSS rejection at 10 kHz is a stretch row and is missed at eight of the nine corners. VSS ripple reaches the gate of XMN5 through Cc, so the first stage must supply s Cc v_ss and the rejection is about gm1 / (2 pi f Cc). At 10 kHz that estimate gives 54.2 dB at tt, where the bench reads 54.0 dB. At ss_3v6_125_rcfast it gives 55.1 dB against 51.0 dB simulated, so a second path, not identified yet, adds to the ripple there. Meeting 55 dB at every corner needs a change of topology or a far higher crossover. The VDD rejection, which the converter's ripple sets, is 75.5 dB at its worst.

Per corner, on the extracted netlist of the sign-off run of commit a280a75:

==================  =====  =====  =====  =====  =====  ========  ======  ======  =====  =====  =====
corner              gain   ugf    pm     idd    psrr   psrr_vss  rise    fall    noise  low    high
                    (dB)   (MHz)  (deg)  (uA)   (dB)   (dB)      (V/us)  (V/us)  (nV)   (V)    (V)
==================  =====  =====  =====  =====  =====  ========  ======  ======  =====  =====  =====
tt                  95.31  4.531  68.17  126.0  91.29  53.98     6.45    7.04    25.25  0.088  0.081
ss_2v7_125          87.87  3.437  69.62  133.4  80.47  51.24     4.87    5.74    32.46  0.135  0.176
ss_2v7_m40          98.44  4.008  70.83  93.0   92.62  52.85     4.70    5.12    22.38  0.061  0.040
ff_3v6_m40          97.62  5.949  65.52  129.8  93.64  56.56     7.15    8.64    20.04  0.070  0.048
ff_2v7_125          81.18  4.867  63.60  174.0  75.51  53.64     6.51    9.27    29.51  0.175  0.262
ss_3v6_125_rcfast   83.39  4.845  63.56  186.9  77.22  51.03     5.83    9.45    30.11  0.179  0.270
ff_3v6_m40_rcslow   97.81  4.745  73.45  112.0  75.93  54.52     5.72    6.00    20.73  0.065  0.052
sf_3v3_27           95.51  4.589  67.78  127.3  90.84  54.08     6.52    7.15    24.94  0.089  0.078
fs_3v3_27           95.06  4.471  68.58  124.6  91.64  53.85     6.36    6.93    25.58  0.086  0.085
==================  =====  =====  =====  =====  =====  ========  ======  ======  =====  =====  =====

The slopes rise and fall are the step bench's 20 to 80 percent slopes of a 1 V step, noise is the input-referred density at 100 kHz in nV/rtHz, and low and high are the swing bench's distances from VSS and to VDD where the incremental gain of a gain-of-minus-one stage has moved 1 percent from its value at vcm. The rising edge is the slower one at every corner, as the hand calculation explains.

Crossings
~~~~~~~~~

The nine locked corners leave out most combinations of process, supply, temperature and passive corner. ``crossings/run`` runs the bench of every binding row on the extracted netlist at 180 crossings: each of the five processes at 2.7 and 3.6 V and at -40 and 125 C, against every pair of resistor and capacitor corners, with 30 mismatch samples for the offset at each. The crossing report in ``doc/`` copies each row's worst figure, the crossing where it fell and its status from the tables that ``signoff sim`` writes. In the run of commit 5156cda (20 min 11 s with 4 jobs on this machine) every binding row was met at all 180 crossings:

======================  ===============  ===========  ========================  ======
row                     limit            worst        crossing                  status
======================  ===============  ===========  ========================  ======
dc_gain                 at least 70 dB   80.79 dB     x_ff_3v6_125_rbcs_cwcs    met
unity_gain_frequency    at least 3 MHz   3.437 MHz    x_ss_2v7_125_rwcs_cwcs    met
phase_margin            at least 55 deg  63.01 deg    x_sf_2v7_125_rbcs_cbcs    met
supply_current          at most 250 uA   186.9 uA     x_ss_3v6_125_rbcs_ctyp    met
offset_sigma            at most 2 mV     0.900 mV     x_fs_3v6_125_rbcs_ctyp    met
psrr_10k                at least 55 dB   70.89 dB     x_ss_2v7_125_rbcs_cwcs    met
start_up                at least 1       1            x_tt_2v7_m40_rtyp_ctyp    met
======================  ===============  ===========  ========================  ======

The worst unity-gain frequency is the locked ss_2v7_125 corner itself, so the skewed processes at 125 C with both passives at wcs do not fall below it. The run of commit f82652c, with the op, offset and psrr benches at ngspice's default tolerance, gave the same worst figures but 0.901 mV for the offset and 70.89 dB (70.8939 against 70.8892) for the VDD rejection. The VSS rejection, a stretch row, reads 48.61 dB at its worst crossing (x_sf_3v6_125_rbcs_cwcs) and is below 55 dB at 142 of the 180. The systematic offset, also a stretch row, reads -1.976 mV at its worst crossing (x_sf_3v6_125_rbcs_ctyp) and is outside 0.5 mV either way at 90 of the 180.

The first crossing run (commit 472ea60) read an offset sigma of 10.6 V at the three crossings of fs, 3.6 V, -40 C with typical resistors. One mismatch sample there had converged to a state with OUT at 59 V and 1 A flowing back into VDD, a solution of plain Newton iteration that no real circuit can reach. Started from gmin stepping or with OUT set to vcm, the same sample gave 0.23 mV. The op, offset and psrr benches now start OUT at vcm and print no figure for a state with OUT outside the rails or no current drawn from VDD (``tests/cases/op_state_guard.sh``). The exact state could not be kept as a case, because the node names of an extraction change from one extraction to the next and the state went away with them.

Common-mode rejection
~~~~~~~~~~~~~~~~~~~~~

The cmrr bench prints the rejection at 1 kHz and the input range over which the follower's incremental gain stays within 0.1 percent of 1. The stretch rows cmrr_1k, input_range_low and input_range_high use these figures, so sign-off runs the bench at every corner. The range comes from two DC sweeps that start at vcm and walk out towards each rail, the upper one ending 0.3 V short of VDD. Within about 0.2 V of VDD the pair is cut off and OUT jumps to VDD between two 2 mV grid points, and a sweep that ran on to VDD reached the next point only through ngspice's transient fallback (at ss_2v7_m40 and fs_3v3_27 in the sign-off run of commit 1a31d0e). A range that reaches past the sweep's end reads as no range. In the sign-off run of commit 4bb6702 the bench gave no range at fs_3v3_27: on that extraction both sweeps began in a state with OUT at 64 V and 1.1 A flowing into VDD, a solution of plain Newton iteration of the kind the op, offset and psrr benches already refuse. The cmrr bench now starts OUT at vcm as they do, prints nothing for an operating point with OUT outside the rails or no current drawn from VDD, and prints no range unless both sweeps start within 1 mV of the operating point's OUT (the state check is in ``tests/cases/op_state_guard.sh`` and ``tests/cases/cmrr_model.sh``). In the sign-off runs of commits a280a75, 4bb6702 and 079de49 every cmrr run converged by Newton iteration or gmin stepping, and ``tests/cases/cmrr_converges.sh`` holds the bench to that on the schematic at both corners, where a copy that sweeps on to VDD fails it.

The rejection is set by the pair's output conductances. The NMOS mirror diode XMN3 needs far more gate voltage than the driver XMN5, whose gate is n1, so the two halves of the pair see different drain voltages: XMP4, on the diode side, is left with little source-drain voltage and a large output conductance, and the common mode reaches n1 through the difference gds4 - gds5. The rejection is then about gm1 / abs(gds4 - gds5). The operating point at each corner (``doc/operating_point.sh CORNER`` on the schematic at commit a280a75) against the cmrr bench on the schematic (``signoff sim signoff/miller_opamp.toml cmrr --schematic --samples 0`` at the same commit) and in the sign-off run on the extracted netlist:

==================  ========  ========  =======  =======  ==========  ==========  ==========
corner              VSD4 (V)  VSD5 (V)  gds4     gds5     gm1/abs(d)  bench,      sign-off
                                        (nS)     (nS)     (dB)        schematic   (dB)
==================  ========  ========  =======  =======  ==========  ==========  ==========
tt                  0.764     1.174     68       44       70.11       70.02       70.04
ss_2v7_125          0.595     1.118     101      48       61.61       61.22       61.24
ss_2v7_m40          0.877     1.210     43       32       76.41       76.14       76.15
ff_3v6_m40          0.836     1.199     63       45       73.94       73.88       73.89
ff_2v7_125          0.549     1.109     162      64       58.04       57.59       57.63
ss_3v6_125_rcfast   0.486     1.108     253      69       52.53       52.46       52.53
ff_3v6_m40_rcslow   0.863     1.202     52       38       75.62       75.55       75.55
sf_3v3_27           0.701     1.120     75       46       68.63       68.56       68.57
fs_3v3_27           0.828     1.229     61       41       71.51       71.40       71.42
==================  ========  ========  =======  =======  ==========  ==========  ==========

The estimate is within 0.45 dB of the bench at every corner. At ss_3v6_125_rcfast mir sits at 1.648 V and n1 at 1.025 V with the tail at 2.133 V, so XMP4 keeps 0.486 V from source to drain and its gds is 0.253 uS against 0.069 uS for XMP5. Earlier notes named the falling output resistance of the tail as the likeliest cause. That was wrong: the estimate leaves the tail out and already matches the bench. ``tests/cases/cmrr_hand.sh`` holds the bench to the estimate within 1 dB at ss_3v6_125_rcfast.

The same cause sets the systematic offset and the low end of the input range. The offset without mismatch, in the sign-off run of commit a280a75, is -0.59 mV at tt and lies outside 0.5 mV at six corners: -1.15 mV at ss_2v7_125, -1.79 mV at ff_2v7_125, -1.88 mV at ss_3v6_125_rcfast, -0.60 mV at sf_3v3_27 and -0.58 mV at fs_3v3_27, besides tt. XMP4 leaves saturation once its gate falls below mir by about a threshold, so the higher the mirror node, the higher the lowest usable input. The ranges of that run:

==================  ==================  ======================
corner              offset without      input range (V)
                    mismatch (mV)
==================  ==================  ======================
tt                  -0.59               0.872 to 2.270
ss_2v7_125          -1.15               1.154 to 1.480
ss_2v7_m40          -0.36               0.662 to 1.664
ff_3v6_m40          -0.44               0.742 to 2.656
ff_2v7_125          -1.79               none
ss_3v6_125_rcfast   -1.88               none
ff_3v6_m40_rcslow   -0.40               0.690 to 2.682
sf_3v3_27           -0.60               0.934 to 2.298
fs_3v3_27           -0.58               0.806 to 2.240
==================  ==================  ======================

The input range falls short of 0.9 V at its low end at ss_2v7_125 and sf_3v3_27 and of 1.5 V at its high end at ss_2v7_125, where it includes vcm = 1.2 V by only 46 mV. At ff_2v7_125 and ss_3v6_125_rcfast the rejection alone leaves a gain error above 0.1 percent at vcm (1.2e-3 and 2.3e-3 on the extracted netlist), so there is no range at all. A user who needs the follower's gain to 0.1 percent at 125 C must not count on it. The fix is to match the mirror's and the driver's gate-source voltages, which ``bin/dewmoc size`` does. The tool's first design, of commit 15b9999, held the systematic offset within 0.03 mV, the rejection at 109.8 dB or more and the range from 0.38 V or lower to 1.77 V or higher at every corner on the schematic, and the signed-off design that followed it meets all four rows after extraction.

The start-up leg of this design is not fully off at ff_3v6_m40_rcslow. XMS2 (2 um by 1 um) cannot hold su against XMS3 there, su rises to 0.61 V, and XMS1 leaks 0.29 uA from pbias, which raises the core current from 3.99 to 4.60 uA, by 15 percent (``benches/operating_point.sh ff_3v6_m40_rcslow`` on ``tests/cases/hand_design.spice`` and on a copy with XMS2 at 8 um, at commit 5caec9c). Every binding row was still met there, and the tool's design widens XMS2 to 8 um.

Sizing record
~~~~~~~~~~~~~

The starting budget that Dewmoc architecture held before its review (gm1 about 60 uS and Cc about 2.5 pF) gave 2.83 MHz at ss_2v7_125 by hand, under the 3 MHz limit (Design review of the plan, section R2 Unity-gain frequency budget). The architecture now asks for gm1 of about 70 uS at the same Cc. The pair was widened to 8 fingers of 30 um by 2.5 um and Cc set to the 40 um plate (2.41 pF at tt), which is the design of commit c6698fa. That design met every binding row at all nine corners in the first whole sign-off run (commit 1648d27), with the phase margin at 63.56 degrees at its worst corner, inside the 60 to 65 degrees aimed at, so no further attempt was needed. The schematic and the layout did not change after that run until the tool's design replaced them, and the runs of commits 472ea60 and f82652c gave the same figures.

The datasheet's earlier figures
-------------------------------

The datasheet sets the sign-off run of commit 883d824 beside the tool's predictions, and most of the gap between the two is the model's own. The same benches on the schematic, in the corner table made at commit 4f94011 (``doc/corner_table.rst``), read the worst crossover at 3.274 MHz and the worst margin at 72.31 degrees, so the extraction in the run of commit 883d824 moved them by 0.001 MHz and 0.69 degrees.

The tool's fault margins in ``doc/tool_report.txt`` were committed at commit ae242b2, before that run, and the run caught both faults of the sizes file by the rows and at the corners that they name. The fault runs of that sign-off took 179 s on two cores while a crossing run took four others. The crossing run of commit d8aa377 took about 35 min with 4 jobs, on a machine that a sign-off run and the tool's tests shared.

The start-up currents of XMS3 were first taken from op runs at commit 91ade3b, on the tool's design before its finger widths were put on the 10 nm grid. XMS3 has its gate on VSS and stays in saturation with su near VSS, so its current is set by the supply, the process and the temperature, not by the sizes that changed. The same runs at commit 5caec9c, on the netlist signed off at commit 883d824, read the same 1.53 uA at tt, 0.68 uA at ss_2v7_125 and 2.42 uA at ff_3v6_m40, and the hand design reads them too.

The sizing tool
---------------

This section records what earlier runs of the sizing tool found, and the figures of those runs.

The tool first left the drain-gate transcapacitances of the first stage out of its loop figures and read the margin 1.3 to 2.6 degrees above the loop bench at every locked corner, on the hand design and on the tool's design of that time, at crossovers of 4.3 to 4.6 MHz at tt (corner table of commit dc6e342). At twice that crossover it read 3.8 to 5.8 degrees high, a figure that the note on the sizing tool recorded at commit ebe5ae9 without the run that gave it. The transcapacitance cdg was swept into the tables at commit 83357c0 and carried in the first stage's transfer from commit bbf5a2d.

A mirror of 8 um put the mirror pole at 6.9 MHz against a crossover of 4.6 MHz and cost 14 degrees of margin, as the note on the sizing tool recorded at commit b33d41c. The search takes the shortest mirror length that meets the offset target, from the 4 um of the design file, whose comment gives the same reason.

The hand design's XMS2 of 2 um by 1 um cannot hold su against XMS3 at ff_3v6_m40_rcslow. The tool, which models the leak, puts su at 0.64 V there and the leak of XMS1 at 0.32 uA (``::dewmoc::circuit::evaluate`` of ``tests/cases/hand_design.spice`` at commit 5caec9c). The op bench read 112.5 uA of supply current at that corner on the hand design's schematic netlist (corner tables of commits dc6e342 and 15b9999), where the tool had predicted 97.0 uA before it modelled the leak, a figure that the note on the sizing tool recorded at commit b33d41c. The datasheet of that design gave 112.0 uA for the same corner, from the extracted netlist in the sign-off run of commit a280a75. The design file widens XMS2 to 8 um, and its comment gives this leak as the reason.

When the tables were made (commit c119c3e), they gave gm, gds and the gate capacitance within 2.7 percent of a direct ngspice operating point at the hand design's pair, driver and mirror, and the drain junction 5 to 7 percent high for multi-finger devices. The stored gate capacitance of the reference device agreed with an AC measurement of its gate current within 0.01 percent, and the 0.5 um start-up pull-up read about 13 percent low in current, about 0.2 uA of the supply current. With cdg added at commit 83357c0, cdg was within 2.8 percent of an AC run. These figures were recorded in the note on the sizing tool and in the comments of ``tests/tool/tables.test`` without their runs. The same note gave 9 s with four jobs for ``char/all`` at commit 83357c0.

Before its finger widths were put on the 10 nm grid of the kit's generator (commit ae242b2), the tool's design was signed off in the run of commit 2ffb043, which read 89.07 dB at ff_2v7_125, 3.270 MHz at ss_2v7_125, 71.64 degrees at ff_2v7_125 and 101.8 uA at ss_3v6_125_rcfast on the extracted netlist, against the tool's 89.25 dB, 3.300 MHz, 72.21 degrees and 101.9 uA in the sizes written at commit 7dad415. The extraction lowered the worst margin by 0.68 degrees from the 72.32 degrees of ``signoff sim`` on the schematic at commit 7dad415. The tool predicted the faults at 48.71 degrees (cc_area_halved), 51.78 degrees and 2.690 MHz (second_stage_halved), and the same run read 47.79 degrees, 51.35 degrees and 2.668 MHz. The figure of merit was 321 MHz pF/mA after extraction against the tool's 324. The hand design's was 184 MHz pF/mA, from 3.437 MHz and 186.9 uA in the sign-off run of commit a280a75.

The margin aim of 58 degrees was first argued from the hand design's runs. The extraction of its layout in the sign-off run of ``.ci/run`` at commit a362c6a put about 23 fF on n1, 14 fF on mir and 12 fF on OUT, and lowered its worst margin on the bench by 0.49 degrees (64.05 degrees on the schematic to 63.56 degrees after extraction, at ss_3v6_125_rcfast). The crossing run of commit a280a75 found its worst margin 0.55 degrees under its worst locked corner (63.01 against 63.56 degrees).

``tclsh tests/benchmark/nine_corners.tcl --netlist netlist/miller_opamp_tool.spice`` at commit b8acbdb timed one nine-corner evaluation of the tool's design of that time at 1.374 s against 5.588 s for one ``signoff sim --schematic`` run of the op and loop benches at one job, a ratio of 0.246, with the tool's worst disagreement at -0.396 degrees of margin (ff_3v6_m40_rcslow). At commit b33d41c the ratio was 0.179, with 0.838 s for the tool, and 0.355 on the hand design's netlist, whose leaking start-up leg turns the core's solution into a nested search at ff_3v6_m40_rcslow. The printouts of these runs are not in the repository, and their figures are those that the note on the sizing tool recorded at commit ebe5ae9.
