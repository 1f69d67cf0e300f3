miller_opamp
============

``miller_opamp`` is a two-stage Miller-compensated amplifier on the IHP SG13G2 3.3 V devices. It is the error amplifier of the on-chip 2:1 switched-capacitor converter and runs from 2.7 to 3.6 V over -40 to 125 C with a 10 pF load. It carries its own bias and start-up, so it needs only a supply.

Ports
-----

=====  =========  ========================================
port   direction  meaning
=====  =========  ========================================
INP    input      non-inverting input, common mode 1.2 V
INN    input      inverting input
OUT    output     amplifier output, 10 pF load
VDD    supply     2.7 to 3.6 V
VSS    supply     ground and substrate
=====  =========  ========================================

Circuit
-------

A constant-gm bias core (XMN1, XMN2 with four times the width, XRB in XMN2's source, PMOS mirror XMP1 and XMP2) sets a branch current I_B of about 5 uA at tt and a transconductance that tracks 1/R. Every other current is a PMOS copy of I_B with the same 4 um by 2 um finger: the tail XMP3 has 4 fingers and the second-stage load XMP6 has 18.

The first stage is a PMOS pair (XMP4, XMP5) in an n-well of its own, tied to the tail, with an NMOS mirror load (XMN3, XMN4). Its output is node n1. The second stage is the NMOS driver XMN5 with the PMOS current-source load XMP6, so VDD ripple reaches OUT only through the high output impedance of XMP6. Cc (XCC, cap_cmim) and the nulling resistor Rz (XRZ, rppd) run in series from n1 to OUT, with Cc's bottom plate on n1. Rz is made of the same rppd as the bias resistor, so it tracks 1/gm2 over process and temperature and holds the zero in the left half plane.

The start-up leg keeps the bias out of its zero-current state. The long PMOS XMS3 pulls node su high while the core is off, and XMS1 then pulls pbias down until the core conducts. Once nbias rises, XMS2 pulls su to VSS and XMS1 turns off. XMS3 draws about 1 uA while the amplifier runs.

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

The long, narrow mirror devices keep the mirror's share of the offset small (gm3 is about 0.39 gm1). The hand calculation of the currents, poles, zero and phase margin is in the note on the hand calculation.

Layout
------

The layout is drawn by ``layout/miller_opamp.tcl`` with the kit's Magic device generators and measures 210.6 um by 41.2 um. From left to right it holds the bias and start-up devices, the first stage, Cc as one 40 um by 40 um plate, and the second stage with Rz above it. A VSS rail with a p+ tap strip runs along the bottom and a VDD rail along the top. The resistors are drawn without contact bars and with EXTBlock over their poly. Every port and the inner nets nbias, pbias, su, tail, mir, n1, cz and src are labelled on metal in the top cell.

The pair row has room for sixteen fingers and a dummy at each end, the first stage has 2.5 um on each side for the guard rings, and n1 runs on Metal3 in a corridor kept free of Metal2 and Metal4 for the shield. None of these three features is drawn yet.

Sign-off
--------

The figures below come from ``signoff run signoff/miller_opamp.toml`` inside ``.ci/run`` on a fresh clone of commit 1648d27 with an empty HOME, which ended in SIGNOFF PASS. Every row was simulated at the nine locked corners on the netlist that Magic extracted from the layout with RC parasitics (213.7 fF and 437 resistors of wiring). The offset row is the standard deviation of 30 mismatch samples at tt. The plain ngspice decks under ``benches/`` made every figure. CACE was not run.

=======================  ===============  ===========  ==================  =====================
row                      limit            worst        corner              range over corners
=======================  ===============  ===========  ==================  =====================
dc_gain                  at least 70 dB   81.18 dB     ff_2v7_125          81.18 to 98.44
unity_gain_frequency     at least 3 MHz   3.437 MHz    ss_2v7_125          3.437 to 5.949
phase_margin             at least 55 deg  63.56 deg    ss_3v6_125_rcfast   63.56 to 73.45
supply_current           at most 250 uA   186.9 uA     ss_3v6_125_rcfast   93.0 to 186.9
offset_sigma             at most 2 mV     0.888 mV     tt, 30 samples
psrr_10k                 at least 55 dB   75.51 dB     ff_2v7_125          75.51 to 93.64
start_up                 at least 1       1            all nine            1 to 1
psrr_vss_10k (stretch)   at least 55 dB   51.03 dB     ss_3v6_125_rcfast   51.03 to 56.56
=======================  ===============  ===========  ==================  =====================

Every binding row is met at every corner. DRC found no violation in the kit's KLayout deck (density and antenna rules are not run by the check), and LVS matched all 17 devices and the five ports. The planted fault start_up_disabled, which leaves the start-up leg's output open in the schematic and the layout, was caught by the start_up row at all nine corners.

The VSS rejection at 10 kHz is a stretch row and is missed at eight of the nine corners. VSS ripple reaches the gate of XMN5 through Cc, so the first stage must supply s Cc v_ss and the rejection is about gm1 / (2 pi f Cc). At 10 kHz that estimate gives 54.2 dB at tt, where the bench reads 54.0 dB. At ss_3v6_125_rcfast it gives 55.1 dB against 51.0 dB simulated, so a second path, not identified yet, adds to the ripple there. Meeting 55 dB at every corner needs a change of topology. The VDD rejection, which the converter's ripple sets, is 75.5 dB at its worst.

The slew, noise and swing rows are stretch rows whose benches (step, noise, swing) are not built yet, so they are not measured.

Per corner:

==================  =======  =======  =======  =======  =======  ===========
corner              gain     ugf      pm       idd      psrr     psrr_vss
                    (dB)     (MHz)    (deg)    (uA)     (dB)     (dB)
==================  =======  =======  =======  =======  =======  ===========
tt                  95.31    4.531    68.17    126.0    91.29    53.98
ss_2v7_125          87.87    3.437    69.62    133.4    80.47    51.24
ss_2v7_m40          98.44    4.008    70.83    93.0     92.62    52.85
ff_3v6_m40          97.62    5.949    65.52    129.8    93.64    56.56
ff_2v7_125          81.18    4.867    63.60    174.0    75.51    53.64
ss_3v6_125_rcfast   83.39    4.845    63.56    186.9    77.22    51.03
ff_3v6_m40_rcslow   97.81    4.745    73.45    112.0    75.93    54.52
sf_3v3_27           95.51    4.589    67.78    127.3    90.84    54.08
fs_3v3_27           95.06    4.471    68.58    124.6    91.64    53.85
==================  =======  =======  =======  =======  =======  ===========

Start-up
--------

The start-up bench runs three transients at each corner: VDD ramped from 0 V in 1 us, in 1 ms, and held at full value from a forced zero-current state in which nbias is held at VSS, pbias at VDD and OUT at VSS for the initial operating point. Each run must end with the supply current within 10 percent of the same deck's operating point at full VDD and OUT within 10 mV of INP. The forced run prints no figure unless every held node reads its forced value within 5 mV at t = 0, because ngspice only warns about an .ic on a missing node, and when the held operating point does not converge its transient fallback drops the .ic. OUT is held as well because the follower loop through the unbiased first stage sits at leakage level, and on some extractions the held operating point failed to converge with the bias gates held alone.
