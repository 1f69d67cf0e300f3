Proof on the transistor netlist
===============================

The amplifier is the two-stage Miller design of ``xschem/miller_opamp.sch``, with Rz in series with Cc. The tool predicts its dominant pole p1, its second pole p2, the zero of Rz and Cc, the unity-gain frequency and the phase margin from its device tables, without a simulator. This page sets those figures against ngspice with the kit's models on the transistor netlist, for the signed-off design that the tool sized (``netlist/miller_opamp.spice``) and for the earlier hand-sized design (``tests/cases/hand_design.spice``), at tt, ss_2v7_125 and ss_3v6_125_rcfast.

Made by ``bin/dewmoc proof --out doc/transistor_proof.rst`` at commit c0a1cf2, with the runs in ``build/proof``.

Runs
----

At each corner an op run of the unity-gain follower at vcm prints gm, gds and the capacitances of every device. These feed the two-node model by the formulas of ``::dewmoc::circuit::evaluate``, which gives the column op. The column tool is the tool's own evaluation from its tables. Two .pz runs take OUT over INP with INN held at the follower's OUT, one with INP on its source and one through 1 Ohm. An .ac run of the same transfer, at 50 points a decade, feeds the fit that gives the zero. The loop bench is ``signoff sim signoff/miller_opamp.toml loop --corner NAME --schematic -D schematic=NETLIST``, run as it stands.

The poles are compared with .pz, the zero with the fit (column fit), and the unity-gain frequency and the margin with the loop bench. A disagreement is the worse of the tool's and the op column's, as the distance from the reference root over the reference's size, relative for the frequency and in degrees for the margin. The tolerances are 15 percent and 3 degrees.

Picking the roots
-----------------

The .pz search of ngspice gets lost on this netlist. It returns more zeros than poles, and roots that move from one run to the other or sit on the points where its search starts. A root counts only when both runs return it to within 1e-8 of its size and it is no such start point.

Among the roots that count, a pole and a zero less than 2 percent of the pole apart cancel and both go. p1 is the least real pole left, p2 the next pole by size, a complex pair counting once, and the zero is the least zero left with its sign. The rule sorts the roots first, so the order in which ngspice prints them does not matter, and it refuses a pole in the right half plane.

At ss_2v7_125 and ss_3v6_125_rcfast the .pz search returns the zero of Rz and Cc only from one of its start points, so the pick loses it. The zero is therefore taken at every corner from a rational fit of the .ac transfer over a decade either side of the crossover, weighted so that its misfit is relative, with the order raised until the largest misfit is at most 1e-6. The same 2 percent rule removes the doublets, and the zero is the least zero left in the band, with its sign. Where .pz does find the zero (tt), the fit agrees with it to 1e-4, which ``tests/tool/transistor.test`` holds.

Worst disagreement
------------------

==========  =================  ========  ========  ==========  =======  ======
..                             p1 rad/s  p2 rad/s  zero rad/s  ugf MHz  pm deg
-----------------------------  --------  --------  ----------  -------  ------
design      corner             %         %         %           %        deg
==========  =================  ========  ========  ==========  =======  ======
signed-off  tt                 2.0       4.0       0.3         1.2      0.11
signed-off  ss_2v7_125         1.8       3.9       0.3         1.0      0.07
signed-off  ss_3v6_125_rcfast  2.0       3.8       0.3         0.9      0.15
hand        tt                 1.4       2.5       0.0         0.9      0.10
hand        ss_2v7_125         1.6       2.6       0.1         1.3      0.17
hand        ss_3v6_125_rcfast  1.3       2.4       0.4         1.7      0.40
==========  =================  ========  ========  ==========  =======  ======

Every figure lies within its tolerance at the three corners for both designs.

Figures
-------

==========  =================  ======  ======  ======  ==========  ==========  ==========  ==========  ==========  ==========  =====  =====  =====  ====  ====  =====
..                             p1 rad/s                p2 rad/s                            zero rad/s                          ugf MHz              pm deg
-----------------------------  ----------------------  ----------------------------------  ----------------------------------  -------------------  -----------------
design      corner             tool    op      .pz     tool        op          .pz         tool        op          fit         tool   op     bench  tool  op    bench
==========  =================  ======  ======  ======  ==========  ==========  ==========  ==========  ==========  ==========  =====  =====  =====  ====  ====  =====
signed-off  tt                 -770.4  -786    -785.9  -4.927e+07  -4.935e+07  -5.133e+07  -5.774e+07  -5.771e+07  -5.789e+07  4.392  4.383  4.342  77.1  77.2  77.3
signed-off  ss_2v7_125         -644.9  -656.7  -656.6  -4.124e+07  -4.128e+07  -4.289e+07  -4.781e+07  -4.78e+07   -4.795e+07  3.303  3.306  3.274  79.0  79.0  79.1
signed-off  ss_3v6_125_rcfast  -1016   -1036   -1036   -4.954e+07  -4.964e+07  -5.152e+07  -7.138e+07  -7.134e+07  -7.154e+07  4.718  4.726  4.685  72.3  72.4  72.5
hand        tt                 -545.6  -538.4  -538    -5.954e+07  -5.949e+07  -6.1e+07    -1.164e+08  -1.165e+08  -1.165e+08  4.576  4.587  4.545  68.5  68.5  68.6
hand        ss_2v7_125         -967.6  -953.5  -952.5  -4.926e+07  -4.933e+07  -5.056e+07  -9.833e+07  -9.825e+07  -9.823e+07  3.486  3.492  3.446  69.9  69.9  70.0
hand        ss_3v6_125_rcfast  -2375   -2347   -2344   -5.903e+07  -5.918e+07  -6.047e+07  -1.473e+08  -1.471e+08  -1.467e+08  4.937  4.950  4.867  63.6  63.7  64.1
==========  =================  ======  ======  ======  ==========  ==========  ==========  ==========  ==========  ==========  =====  =====  =====  ====  ====  =====

Not run
-------

The other six locked corners, mismatch samples and the extracted layout were not run. The .pz roots belong to OUT over INP, not to the loop gain, so the crossover and the margin are compared with the bench alone. The zeros that the mirror and the tail node add differ between the two transfers, while the poles and the zero of Rz and Cc are common to both.
