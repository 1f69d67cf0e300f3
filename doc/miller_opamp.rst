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

SIGNOFF_RESULTS
