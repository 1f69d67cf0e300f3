Hand calculation of miller_opamp
================================

The amplifier was sized by hand from the starting budget of the architecture (about 120 uA, Cc about 2.5 pF, gm1 about 70 uS, gm2 about 0.8 mS) and then checked with the loop bench. This note gives the hand figures at tt and at the two corners where the budget is weakest, ss_2v7_125 and ss_3v6_125_rcfast, against the loop bench.

Bias and currents
-----------------

The bias core is a beta multiplier of NMOS devices with a ratio K = 4 (XMN2 has four times the width of XMN1) and the rppd resistor XRB (w = 1 um, l = 65 um) in the source of XMN2. In strong inversion the loop settles where

    I_B = 2 (1 - 1/sqrt(K))^2 / (beta_1 R^2) = 1 / (2 beta_1 R^2),    gm(XMN1) = 2 (1 - 1/sqrt(K)) / R = 1 / R

and in weak inversion gm(XMN1) = ln(K) / R. R is 65 squares of 260 ohm (weff 1.006 um) plus two contacts of 35 ohm, 16.87 kOhm at typical sheet resistance, so gm(XMN1) lies between 59 uS (strong inversion) and 82 uS (weak inversion). The operating point gives 52.7 uS at 5.23 uA, below both because XMN2's source sits 88 mV above VSS and its threshold rises with it.

Every other current is a copy of I_B through PMOS devices of the same finger (4 um by 2 um): the tail XMP3 has 4 fingers and the second-stage load XMP6 has 18, so

    I_tail = 4 I_B = 20.9 uA,    I_2 = 18 I_B = 94.1 uA,    I_VDD = (2 + 4 + 18) I_B + I_start = 125.5 uA + I_start

where I_start is the start-up pull-up XMS3 (w = 0.5 um, l = 30 um), about 1 uA. The operating point gives 20.8 uA, 94.0 uA and 126.8 uA in all.

Small-signal model
------------------

Node 1 (n1) is the first-stage output and node 2 is OUT. With the values of the operating point:

    go1 = gds(XMP5) + gds(XMN4),    go2 = gds(XMN5) + gds(XMP6)
    C1 = cgg(XMN5) + cjd(XMP5) + cjd(XMN4),    CL = 10 pF + cjd(XMN5) + cjd(XMP6)
    A0 = (gm1 / go1) (gm2 / go2)
    a = C1 Cc + C1 CL + Cc CL,    b = Cc (gm2 + go1 + go2) + C1 go2 + CL go1,    c = go1 go2
    p1 = c / b,    p2 = b / a,    z = 1 / (Cc (1/gm2 - Rz)),    p3 = 1 / (Rz C1)

Cc is cap_cmim of 40 um by 40 um at 1.5 fF/um^2 plus 40 aF/um of edge, 2.406 pF at typical and 10 percent more or less at wcs and bcs. Rz is rppd of w = 1 um and l = 20 um, 5.24 kOhm at typical. Its sheet resistance goes to 286 ohm (wcs) or 234 ohm (bcs), and rises 2 percent from 27 to 125 C (TC1 170e-6, TC2 0.4e-6). Rz is above 1/gm2, so the zero lies in the left half plane. The NMOS mirror adds a pole at gm3 / C_mir and a zero at twice that frequency, where C_mir is the gate capacitance of XMN3 and XMN4 and the drain capacitance on node mir.

The phase margin is 180 degrees plus the phase at the frequency f0 where the product of these factors has unit magnitude:

    L(s) = A0 (1 - s/z) (1 + s/(2 p_m)) / ((1 + s/p1) (1 + s/p2) (1 + s/p3) (1 + s/p_m))

Figures
-------

Operating-point values (from ``doc/operating_point.sh CORNER`` at commit c6698fa, which runs ngspice on ``netlist/miller_opamp.spice``):

==================  ========  ===========  =================
quantity            tt        ss_2v7_125   ss_3v6_125_rcfast
==================  ========  ===========  =================
I_B (uA)            5.23      5.58         7.80
I_VDD (uA)          126.8     134.2        188.1
gm1 (uS)            77.3      64.1         77.8
gm2 (uS)            606       501          605
go1 (uS)            0.128     0.228        0.438
go2 (uS)            6.22      5.64         7.15
C1 (fF)             60.5      58.9         60.0
Cc (pF)             2.406     2.647        2.165
Rz (kOhm)           5.24      5.87         4.82
gm3 (uS)            29.8      23.8         28.1
==================  ========  ===========  =================

Hand results against the loop bench:

==================  ========  ===========  =================
figure              tt        ss_2v7_125   ss_3v6_125_rcfast
==================  ========  ===========  =================
A0 (dB)             95.4      88.0         83.5
p1 (Hz)             85.9      152          375
p2 (MHz)            9.46      7.86         9.45
zero (MHz, LHP)     18.4      15.5         23.2
p3 (MHz)            502       460          551
mirror pole (MHz)   18.8      15.5         18.1
gm1 / (2 pi Cc)     5.11      3.85         5.72
f0 (MHz)            4.59      3.49         4.96
phase margin (deg)  70.8      72.0         66.3
==================  ========  ===========  =================

The loop bench on the same schematic netlist (``signoff sim signoff/miller_opamp.toml loop --corner CORNER --schematic`` at commit c6698fa):

==================  ========  ===========  =================
figure              tt        ss_2v7_125   ss_3v6_125_rcfast
==================  ========  ===========  =================
gain_db             95.32     87.89        83.42
ugf_mhz             4.545     3.446        4.867
pm_deg              68.60     70.02        64.05
==================  ========  ===========  =================

The hand figures agree with the bench within 0.2 dB in gain and 3 percent in unity-gain frequency. The hand phase margin is 2.0 to 2.3 degrees high at all three corners. The model leaves out the tail node and the gate-drain capacitance of XMN5, the likeliest sources of that lag, which were not simulated apart.

The unity-gain frequency follows gm1 / Cc, which falls to 0.75 of tt at ss_2v7_125, where rppd sets a lower gm and cap_cmim is 10 percent high. It still clears 3 MHz by about 15 percent. At ss_3v6_125_rcfast the bias current is 1.48 times tt and the first-stage gain falls with go1, which more than triples, so the DC gain is lowest there, about 12 dB under tt. The phase margin is lowest at the fast-passive corners, where Cc is small against CL and p2 moves less than f0.
