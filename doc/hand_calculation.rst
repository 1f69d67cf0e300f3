Hand calculation of miller_opamp
================================

This note is of the earlier hand-sized design, whose netlist is kept as ``tests/cases/hand_design.spice``; the signed-off block is the tool's design, which the note on the sizing tool and its transistor proof cover. The amplifier was sized by hand from the starting budget of Dewmoc architecture, section The amplifier (about 120 uA, Cc about 2.5 pF, gm1 about 70 uS, gm2 about 0.8 mS) and then checked with the loop bench. This note gives the hand figures at tt and at the two corners where the budget is weakest, ss_2v7_125 and ss_3v6_125_rcfast, against the loop bench.

Bias and currents
-----------------

The bias core is a beta multiplier of NMOS devices with a ratio K = 4 (XMN2 has four times the width of XMN1) and the rppd resistor XRB (w = 1 um, l = 65 um) in the source of XMN2. In strong inversion the loop settles where

    I_B = 2 (1 - 1/sqrt(K))^2 / (beta_1 R^2) = 1 / (2 beta_1 R^2),    gm(XMN1) = 2 (1 - 1/sqrt(K)) / R = 1 / R

and in weak inversion gm(XMN1) = ln(K) / R. R is 65 squares of 260 ohm (weff 1.006 um) plus two contacts of 35 ohm, 16.87 kOhm at typical sheet resistance, so gm(XMN1) lies between 59 uS (strong inversion) and 82 uS (weak inversion). The operating point gives 52.7 uS at 5.23 uA, below both because XMN2's source sits 88 mV above VSS and its threshold rises with it.

Every other current is a copy of I_B through PMOS devices of the same finger (4 um by 2 um): the tail XMP3 has 4 fingers and the second-stage load XMP6 has 18, so

    I_tail = 4 I_B = 20.9 uA,    I_2 = 18 I_B = 94.1 uA,    I_VDD = (2 + 4 + 18) I_B + I_start = 125.5 uA + I_start

where I_start is the start-up pull-up XMS3 (w = 0.5 um, l = 30 um), 1.53 uA at tt (``benches/operating_point.sh tt`` at commit 6ced4e4), so 127.0 uA in all. The operating point gives 20.8 uA, 94.0 uA and 126.8 uA in all.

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

Operating-point values, from ngspice on ``netlist/miller_opamp.spice`` by ``benches/operating_point.sh CORNER`` at commit c6698fa, where the script was ``doc/operating_point.sh`` (``benches/operating_point.sh CORNER tests/cases/hand_design.spice`` runs the same design now):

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

The unity-gain frequency follows gm1 / Cc, which falls to 0.75 of tt at ss_2v7_125, where rppd sets a lower gm and cap_cmim is 10 percent high. It still clears 3 MHz by about 15 percent. At ss_3v6_125_rcfast the bias current is 1.49 times tt and the first-stage gain falls with go1, which more than triples, so the DC gain is the lowest of the three corners there, about 12 dB under tt. The phase margin is lowest at the fast-passive corners, where Cc is small against CL and p2 moves less than f0.

Slew
----

The step bench drives a unity-gain inverting stage (100 kOhm in and in feedback, so the loop runs at a feedback factor of 1/2) with a 1 V step each way and reads the 20 to 80 percent slope of OUT. While the amplifier slews, the pair is switched to one side and n1 hardly moves, so Cc carries the first stage's net current and OUT follows it.

On a falling edge the tail current flows through XMP5 into n1 and Cc, and the driver XMN5 can sink any current that CL needs, so the slope is I_tail / Cc. On a rising edge the mirror sinks the tail current from n1, and the load XMP6 must charge both CL and Cc, so the slope is the lesser of I_tail / Cc and I_2 / (CL + Cc). The rising edge is therefore the slower one. With the currents of the operating point (``benches/operating_point.sh CORNER`` (then ``doc/operating_point.sh``) at commit 472ea60):

==================  ========  ===========  =================
figure              tt        ss_2v7_m40   ss_3v6_125_rcfast
==================  ========  ===========  =================
I_tail (uA)         20.82     15.33        31.06
I_2 (uA)            94.0      69.43        140.2
Cc (pF)             2.406     2.647        2.165
hand fall (V/us)    8.65      5.79         14.3
hand rise (V/us)    7.58      5.49         11.5
bench fall (V/us)   7.10      5.17         9.50
bench rise (V/us)   6.46      4.70         5.85
==================  ========  ===========  =================

The bench figures come from ``signoff sim signoff/miller_opamp.toml step noise cmrr swing loop --corner tt,ss_3v6_125_rcfast,ss_2v7_m40,ss_2v7_125 --schematic --samples 0`` at commit 472ea60, on the schematic netlist. Both edges read 0.82 to 0.89 of the hand bound at tt and ss_2v7_m40, because the 20 to 80 percent window includes the start and end of the slewing, and the rising edge is the slower one at all nine corners of the sign-off run, as the hand figures predict.

At ss_3v6_125_rcfast the rising edge reaches only half its hand bound. A transient of the same deck at that corner, with zero-volt sources in the drains of XMN3, XMN4 and XMP5 and in series with Cc (run once at commit 472ea60, not kept in the repository), shows why. On the rising edge the pair steers only 14.4 uA of the 31 uA tail into Cc, because the mirror diode's gate rises to 1.89 V at this corner while the tail sits near 2.0 V. XMP4 then has about 0.1 V across it and runs in the linear region, so XMP5 keeps about 8 uA. 14.4 uA over 2.165 pF is 6.6 V/us, against 5.85 V/us read by the bench. The falling edge has no such limit and Cc carries up to 25 uA. The same run at tt shows 19.8 uA of the 20.8 uA tail in Cc on the rising edge and 19.3 uA on the falling edge.

Noise
-----

The noise bench reads the input-referred density of the unity-gain follower at 100 kHz. At that frequency the input pair and the mirror dominate. Their thermal part is

    v_n^2 = 2 (4 k T gamma / gm1) (1 + gm3 / gm1)

With gamma = 2/3, gm1 = 77.3 uS and gm3 = 29.8 uS at tt, this gives 19.9 nV/rtHz. The flicker part is taken from the bench's own reading at 1 kHz (117.4 nV/rtHz, 115.7 after the thermal part is removed) and scaled as 1/f to 100 kHz, which gives 11.6 nV/rtHz. The sum is 23.0 nV/rtHz against 25.36 read by the bench in the run named above (0.91 of the bench). The bias core, the tail and the second stage are left out of the hand figure. At the other two corners of that run the bench reads 30.25 nV/rtHz (ss_3v6_125_rcfast) and 22.47 nV/rtHz (ss_2v7_m40).
