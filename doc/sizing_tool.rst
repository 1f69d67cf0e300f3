Sizing tool
===========

The amplifier's devices are sized by ``bin/dewmoc size`` from ``designs/miller_opamp.design``, a short file of choices (lengths, inversion levels, unit current, targets and search bounds). The command reads that file, the locked specification and the device tables, searches the tail and second-stage unit counts for the least supply current that meets the targets at every locked corner, and writes the sizes file, a netlist and the xschem schematic. The schematic and the layout are both drawn from the sizes file. ``bin/dewmoc`` is the Tcl command of the ``dewmoc`` package under ``dewmoc/``, and its other commands predict the operating point, the two-node model, its poles and zero, the crossover and the phase margin of a netlist or a budget at every locked corner without a simulator.

Sizing the amplifier
--------------------

::

    bin/dewmoc size [--design FILE] [--spec FILE] [--tables DIR] [--sizes FILE] [--netlist FILE] [--xschem DIR]

=============  ====================================  ==========================================================
option         default                               use
=============  ====================================  ==========================================================
``--design``   ``designs/miller_opamp.design``       design file, read
``--spec``     ``signoff/miller_opamp.limits.toml``  locked limits and corners, read
``--tables``   ``tables/``                           device tables, read
``--sizes``    ``designs/miller_opamp.sizes``        sizes file, written
``--netlist``  ``netlist/miller_opamp_tool.spice``   netlist of ``.subckt miller_opamp``, written
``--xschem``   ``xschem/``                           folder of ``miller_opamp.sch`` and ``.sym``, written
=============  ====================================  ==========================================================

The specification is turned into JSON by Python's tomllib and read with tcllib's json package. A corner must give its process (tt, ss, ff, sf, fs), supply, temperature, resistor and capacitor corner (typ, bcs, wcs), vcm and cload. Before it searches, the command reads the specification, the design file and every table that the locked corners use, and checks that no output path is a folder and that each lies in a folder that takes a new file. A missing tables folder is refused by name before any target is looked at. The netlist carries the ports, topology and instance names of the schematic. Every file written names the command that wrote it, and all of them are committed. Each is written under a temporary name beside its target and renamed only once all are complete, so a refusal leaves the targets as they were and no temporary behind. ``make size`` runs the command with its defaults.

A refusal prints one line starting with ``dewmoc:`` and exits with status 1. On success the command prints nothing.

Worked run
~~~~~~~~~~

At commit 8e4595a, on one core, the commands

::

    mkdir -p build/size_run
    PDK=ihp-sg13g2 bin/dewmoc size --sizes build/size_run/miller_opamp.sizes \
        --netlist build/size_run/miller_opamp.spice --xschem build/size_run

ran for 73 s, printed nothing and exited 0. Its sizes file and netlist were identical to ``designs/miller_opamp.sizes`` and ``netlist/miller_opamp_tool.spice``. Its schematic and symbol differed from those under ``xschem/`` only in the line that names the sizes file they were drawn from. The sizes file gives the unit counts and Cc that the search chose, and ends with the targets in order of the room left at their worst corner, the first being the one that binds:

::

    units tail 5 second 20
    cc_pf 2.5837

    target ugf_target                3.303 against 3.3      at ss_2v7_125         room 0.1 %
    target gain_target               89.26 against 75       at ff_2v7_125         room 19.0 %
    target offset_sigma_target       1.112 against 1.4      at tt                 room 20.6 %
    target pm_target                  72.2 against 58       at ff_2v7_125         room 24.5 %
    target idd_target                101.9 against 200      at ss_3v6_125_rcfast  room 49.0 %

Besides these, the sizes file lists the devices and, at every locked corner, the predicted supply current, gain, crossover, margin, systematic offset, common-mode rejection, input range and the mir, n1 and su voltages. It also gives the predicted offset sigma and the figure of merit.

Design file
~~~~~~~~~~~

The design file holds one entry a line, with ``#`` for comments. Every entry must be there exactly once with positive values, and the counts must be whole numbers.

=====================  ==============================================================================
entry                  meaning
=====================  ==============================================================================
unit_current           current of one PMOS unit; the core branch is one unit, the tail and the second
                       stage whole numbers of units (A)
finger_width           widest finger of every MOS (um)
resistor_width         rppd width of Rb and Rz (um)
unit_length            length of the PMOS unit (um)
core_length            length of XMN1 and XMN2 (um)
pair_length            length of the input pair (um)
mirror_length          shortest length the mirror may take (um)
driver_length          length of XMN5 (um)
core_fingers           fingers of XMN1
core_ratio             width of XMN2 over XMN1
pair_gm_id             gm/ID of the pair at tt (1/V)
driver_gm_id           gm/ID of XMN5 at tt (1/V)
startup_pullup         width and length of XMS3 (um)
startup_sense          width and length of XMS2 (um)
startup_switch         width and length of XMS1 (um)
ugf_target             least crossover at the worst locked corner (MHz)
pm_target              least phase margin at the worst locked corner (deg)
gain_target            least dc gain at the worst locked corner (dB)
idd_target             greatest supply current at the worst locked corner (uA)
offset_sigma_target    greatest predicted offset sigma at tt (mV)
zero_ratio             the left-half-plane zero at this multiple of gm1/Cc
cc_min                 smallest Cc (pF)
tail_units_max         most tail units the search tries
second_units_min       fewest second-stage units the search tries
second_units_max       most second-stage units the search tries
=====================  ==============================================================================

A target laxer than its locked row (a crossover under 3 MHz, for example) is refused, and so is a second_units_min over second_units_max.

Other commands
--------------

::

    bin/dewmoc report [--netlist FILE | --budget FILE] [--spec FILE] [--tables DIR] [--margin DEG] [--values] [--out FILE]
    bin/dewmoc schematic [--sizes FILE] [--out DIR]
    bin/dewmoc match --netlist FILE --netlist FILE
    bin/dewmoc proof [--out FILE]
    bin/dewmoc corners [--netlist FILE]... [--tables DIR] [--jobs N] [--out FILE]

Report
~~~~~~

=============  =================================================================================
option         meaning
=============  =================================================================================
``--netlist``  netlist holding ``.subckt miller_opamp``, default ``netlist/miller_opamp.spice``
``--budget``   budget file in place of a netlist, such as ``designs/starting_budget.txt``
``--spec``     limits file, default ``signoff/miller_opamp.limits.toml``
``--tables``   folder of device tables, default ``tables/``
``--margin``   phase margin for which p2 is placed, default the phase_margin row's limit
``--values``   one line a corner and figure, such as ``tt loop.pm_deg = 77.14133858751897``
``--out``      file to write, only once every corner has been evaluated
=============  =================================================================================

The report lists the devices and then gives, for each corner, the bias currents and node voltages, the model (gm1, go1, gm2, go2, C1, CL, Cc, Rz), the exact and approximate roots, the separation test, and the crossover and margin of the two-node model and of the model with the first stage's transfer. It then gives the worst corner of each binding row that the tool predicts, the p2 and Rz that the placement rules ask for at each corner beside the design's own, and the fault margins. ``make report`` writes it for the schematic's netlist to ``build/dewmoc/report.txt`` and for the starting budget to ``build/dewmoc/budget.txt``, and sign-off compares them with the committed ``doc/tool_report.txt`` and ``doc/tool_budget_report.txt``. A refusal (a missing or garbled input, or a target the rules cannot meet) prints one ``dewmoc:`` line, exits with status 1 and writes no file.

Budget
~~~~~~

A budget file gives one entry a line, a name and its values, with ``#`` for comments. Every entry must be there, once, with positive numbers.

===================  ===================================================================================
entry                meaning
===================  ===================================================================================
branch_current       current of each bias-core branch at tt (A)
tail_current         tail current, a whole number of branch currents (A)
second_current       second-stage current, a whole number of branch currents (A)
gm1, gm2             transconductance of each pair device and of the driver at tt (S)
cc                   Cc at tt (F), drawn as a square plate
zero_ratio           the left-half-plane zero at this multiple of gm1/Cc
finger_width         width of every mirror, pair and driver finger at most (um)
unit_length          length of the PMOS unit that the core mirror, tail and load repeat (um)
core_length          length of XMN1 and XMN2 (um)
core_fingers         fingers of XMN1
core_ratio           width of XMN2 over XMN1
pair_length          length of the input pair (um)
driver_length        length of the driver XMN5 (um)
mirror               width (um), length (um) and fingers of XMN3 and XMN4
resistor_width       rppd width of Rb and Rz (um)
startup_pullup       width and length of XMS3 (um)
startup_sense        width and length of XMS2 (um)
startup_switch       width and length of XMS1 (um)
===================  ===================================================================================

The devices follow at the tt corner. The tail and the second-stage load repeat the PMOS unit of the core mirror. Rb is solved so that the core carries the branch current, with XMN2's body effect. The pair and the driver take the gm/ID that their gm needs at their current, with an even number of fingers no wider than the finger width, and a gm/ID that the device cannot reach at its length is refused. Every finger width is rounded up to the 10 nm grid on which the kit's device generator draws, so the layout holds the sized device and no device comes out narrower than its current and gm/ID asked for. Cc is the square plate of that capacitance, and Rz = 1/gm2 + 1/(zero_ratio gm1) puts the zero at zero_ratio times gm1/Cc. ``designs/starting_budget.txt`` holds the starting budget of Dewmoc architecture, section The amplifier: 5 uA a branch, a 20 uA tail, 90 uA in the second stage, gm1 70 uS, gm2 0.8 mS and Cc 2.5 pF.

Schematic and match
~~~~~~~~~~~~~~~~~~~

``schematic`` writes ``miller_opamp.sch`` and ``miller_opamp.sym`` for xschem 3.4 from the device lines of a sizes file (default ``designs/miller_opamp.sizes``) into a folder (default ``xschem/``), with the kit's device symbols. ``make netlist`` writes them under ``build/xschem/`` and netlists them with xschem, and sign-off holds the committed pair equal to the built one. The target removes the old netlists first and fails, leaving no netlist, when xschem's output is empty, holds an ``IS MISSING`` line for a symbol it did not find, or has another device count than the sizes file.

``match`` reads two netlists of ``miller_opamp`` and compares every parameter of every device as written, so ``30u`` and ``30e-6`` agree while ``30.002u`` does not. Each kind takes only the parameters the project writes (w, l, ng and m for the MOS devices, w, l, m and b for rppd, w, l and m for cap_cmim), and ng, m and b must be whole numbers. Any other parameter, a fractional count or a parameter given twice is refused with the device and the parameter named. The command prints each difference, a count and ``MATCH`` or ``MISMATCH``, and exits 1 on a difference or on a netlist it refuses. ``tests/cases/xschem_match.sh`` holds xschem's netlist of the written schematic to the tool's netlist this way.

Proof and corner table
~~~~~~~~~~~~~~~~~~~~~~

``proof`` sets the tool's p1, p2, zero, crossover and margin against ngspice on the transistor netlist, for ``netlist/miller_opamp.spice`` and ``tests/cases/hand_design.spice`` at tt, ss_2v7_125 and ss_3v6_125_rcfast, and writes the page Proof on the transistor netlist (default ``doc/transistor_proof.rst``) with its runs in ``build/proof``. Each design and corner takes one op run, two .pz runs, one .ac run and the loop bench. The tolerances are 15 percent for the roots and the crossover and 3 degrees for the margin, and the command exits 1 when a figure lies outside them.

``corners`` sets the tool's figures beside ``signoff sim --schematic`` at every locked corner for each netlist given (default ``netlist/miller_opamp.spice``) and writes ``doc/corner_table.rst``, with the bench runs under ``build/corner_table/``. The tool's figures come first, so missing tables or a corner the tool cannot evaluate stop the page before any bench runs. ``make corners`` runs it for the signed-off, hand and fast-crossover netlists with four jobs. Both pages must end in ``.rst``.

The search
----------

The search takes tail units in increasing order. For each, it builds the devices as the budget does, sizes the mirror and places Cc, and first tries the largest second stage. If that meets the crossover, margin and gain targets, the fewest second-stage units that still meet them are found by bisection. The tail count that gives the least supply current is kept, trying one more tail unit after the first that works. The search looks at ss_2v7_125, ss_3v6_125_rcfast and ff_2v7_125 first, then checks all nine corners, and a corner where a target binds joins the list and the search runs again.

Refusals
~~~~~~~~

When the search chooses no design, the refusal names the row that stopped it, with the best figure any design reached for that row and the design and corner that reached it. The loop rows are looked at first, because smaller second stages, and so lower currents, are only tried once the crossover, margin and gain are met. The supply current is named only when some design met those. A row that no design met is refused as out of reach, and a supply current that no design met either follows it::

    dewmoc: dc_gain: 105 dB cannot be met by any design the search tried; the best reached is 101.1 dB at ss_2v7_125, with 1 tail and 40 second-stage units; no design met supply_current (50 uA) either, the best being 117.5 uA at ss_2v7_125, with 1 tail and 40 second-stage units

Where every row was met by some design but never all at once, the refusal names the rows that conflict and gives the best figure of the stopping row among the designs that met the others. Cc is placed for the crossover on every candidate, so a conflict among the loop rows is put on the gain or the margin first::

    dewmoc: dc_gain: 95 dB cannot be met together with unity_gain_frequency: designs the search tried met each, none met both; among the designs that met unity_gain_frequency and phase_margin the best reached is 90.44 dB at ss_2v7_125, with 7 tail and 40 second-stage units
    dewmoc: supply_current: 40 uA cannot be met together with phase_margin: designs the search tried met each, none met both; among the designs that met unity_gain_frequency, phase_margin and dc_gain the best reached is 41.79 uA at tt, with 5 tail and 9 second-stage units

These come from the searches of refused_gain, refused_gain_crossover and refused_current in ``tests/tool/size.test``, run at commit 5caec9c on the committed design file with second_units_min at 1, at tt and ss_2v7_125, or at tt alone for the last. The test holds the form of each message but not its figures.

Compensation and mirror
~~~~~~~~~~~~~~~~~~~~~~~

Cc is placed so that the worst crossover of the corners lies between the target and 1 percent above it, never under cc_min, and Rz puts the zero at zero_ratio gm1/Cc. The mirror XMN3 and XMN4 is sized so that its diode voltage at half the tail current equals the driver's gate voltage at the second stage's current at tt, with OUT at vcm. The pair's drains then sit at equal voltages, which removes the systematic offset and the mirror's share of the common-mode error. The mirror's width comes from the table's current density at that gate voltage, and its length is the shortest table length from mirror_length up whose predicted offset sigma meets the target. A longer mirror matches better but lowers the mirror pole about as the square of its length.

The offset sigma is predicted from the kit's mismatch coefficients in sg13g2_moshv_mismatch.lib: the threshold term delvto over the square root of the area, the current factor factuo, and the width and length offsets dw and dl. The pair's share enters directly and the mirror's share through gm3/gm1. The two devices of each pair vary independently.

Start-up leg
~~~~~~~~~~~~

The start-up leg must be fully off once the core runs, or XMS1 leaks from pbias and the core settles at a higher current. The tool solves su where XMS3's pull-up current equals what XMS2 sinks at nbias, and the leak of XMS1 at that su, and solves the core with that leak added to XMP2. A design whose leak passes 1 percent of the core's branch current at any corner is refused, naming startup_sense. ``tests/tool/size.test`` holds that bound at 0.99 and 1.01 percent, and its case startup_narrow_sense finds the tool's design refused at ff_3v6_m40_rcslow with XMS2 narrowed to 2 um. The signed-off design's XMS2 is 8 um by 1 um, and the sizes file puts su at the tables' lowest drain voltage of 0.1 V at every locked corner, so XMS2 holds su at or under it. At the fast cold corner ff_3v6_m40_rcslow the tool predicts 53.8 uA of supply current and the sign-off run of commit 883d824 reads 54.5 uA on the extracted netlist, about half of what the block draws at its worst corner (see Results).

Model
-----

Two-node model
~~~~~~~~~~~~~~

Node 1 is the first stage's output n1, with conductance go1 and capacitance C1. Node 2 is OUT, with go2 and CL. gm1 drives node 1 from the input, gm2 drives OUT from node 1, and Cc in series with Rz joins them. The transfer function is

::

    H(s) = gm1 (gm2 - s Cc (1 - gm2 Rz)) / D(s)

    D(s) = c + b s + a s^2                                       (Rz = 0)
    a = C1 Cc + C1 CL + Cc CL
    b = Cc (gm2 + go1 + go2) + C1 go2 + CL go1
    c = go1 go2

    D(s) = c + (b + Rz Cc go1 go2) s + (a + Rz Cc (go1 CL + go2 C1)) s^2 + Rz Cc C1 CL s^3

The zero lies at 1 / (Cc (1/gm2 - Rz)), in the right half plane while Rz is under 1/gm2. The quadratic is solved in the form that keeps both roots when they lie decades apart. The cubic's real root is bracketed and halved in the logarithm of its magnitude, the quotient's roots are solved as a quadratic and polished by Newton steps on the full cubic, and a complex pair stays complex. With positive conductances and capacitances the quadratic's discriminant equals (C1 go2 - CL go1 + Cc (go2 - go1))^2 + 4 Cc^2 go1 go2 plus terms in gm2 that are all positive, so without Rz the poles are always real. Complex poles come only from the cubic, when Rz brings the third pole down onto p2.

The approximate roots are

::

    p1 = -go1 / (C1 + Cc M + (Cc + CL) go1/go2),  M = 1 + gm2/go2     (equal to -c/b)
    p2 = -b/a
    zero = gm2/Cc,   p3 = -1/(Rz C1)

Cc M is the Miller capacitance at node 1. The separation test compares p1 and p2 with the exact roots and flags a case whose poles are complex or lie less than 10 times apart. At a ratio of 10 the approximations are off by about 10 percent, at 100 by about 1 percent. A flagged case is refused by the placement and is never used for a decision.

The phase of the loop is unwrapped from the roots. Each root r contributes the angle of (1 - j w / r), which stays continuous for w > 0, so no phase is ever wrapped. The crossover is searched on 50 points a decade from a thousandth of the smallest root to a thousand times the largest and refined by bisection. As in the loop bench, a loop with no crossover or more than one, or a margin outside 0 to 180 degrees, gives no figure.

First stage's transfer
~~~~~~~~~~~~~~~~~~~~~~

The loop figures add the first stage's transfer from the input to the current into n1. Half of the signal current passes the mirror, whose pole lies at gm3 / Cmir, and each path loses the current that a drain transcapacitance feeds forward:

::

    G(s) / gm1 = ((gm5 - s c5)(gm3 + s Cmir) + (gm4n - s cm4)(gm4 - s c4)) / (2 gm1 (gm3 + s Cmir))

c5 is the intrinsic drain-gate transcapacitance cdg (-dQd/dVg) of XMP5, whose gate is held while its source follows half of the input. c4 is cdg + 2 cgd of XMP4, because its gate-source voltage is half of INN while its gate-drain overlap sees all of it. cm4 is cdg + cgd of XMN4, from mir into n1, and gm4n its gm. Cmir holds the gates of XMN3 and XMN4, the drains at the mirror node, and the diode XMN3 less its gate-drain capacitance and transcapacitance, which its diode connection shorts. In saturation cdg far exceeds cgd, so these terms put a right-half-plane zero near gm/cdg into the first stage. The dc value of G is kept at gm1, so the gain is unchanged. With no transcapacitance and equal halves G(s) is the mirror's doublet, a pole at gm3 / Cmir and a zero at twice it. On the signed-off design the first stage costs 6.4 to 9.0 degrees of margin at the locked corners (``doc/tool_report.txt``, the two-node margin against the margin with the first stage). The two-node model alone is what the proof against ngspice's .pz checks.

Placement and nulling resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For two poles the loop gain at the crossover w0 satisfies

::

    1 + A0 cos(phi) = w0^2 / (w1 w2),    w0 (1/w1 + 1/w2) = A0 sin(phi)

so x = w0/w1 and y = w0/w2 are the roots of t^2 - A0 sin(phi) t + 1 + A0 cos(phi). The tool takes the larger root as x and places p2 at w2 = w0^2 / (w1 (1 + A0 cos(phi))), with w0 the true crossover rather than the gain-bandwidth product. A margin of 90 degrees or more, or a gain too low for the margin asked, is refused. To place gm2, the tool repeats this with the p1 and A0 of each new gm2 until gm2 settles, and then computes the margin of the exact model with the zero and Rz. The right-half-plane zero takes its share there, so the exact margin lies under the placed one.

The nulling resistor is chosen as Rz = 1/gm2 + 1 / (k w0 Cc), which puts the zero in the left half plane at k times the crossover (k = 1 unless asked otherwise). The choice is refused when p2 and the third pole become a complex pair, or when the third pole lies under the zero and so costs more phase than the zero returns. The report gives, at each corner, the p2 that the phase-margin limit needs and the Rz that puts the zero at the crossover, beside the design's values.

Corners
~~~~~~~

Every corner of the locked list is evaluated on the transistor sizes of the netlist.

The bias core is solved from the tables at the corner's process and temperature. For a trial current I in XMN2, the source of XMN2 sits at I Rb, XMP2 takes the gate voltage of a diode at I, XMN2 the gate voltage for I at its own drain and source voltages (with its body effect), and nbias follows. The current XMP1 supplies at that pbias is compared with the current XMN1 sinks at nbias, and I is bisected until they agree, starting above the leakage of a hot, fast diode. This is the constant-gm law (current as 1/(beta R^2), gm as 1/R) as the devices give it, in moderate inversion as well. ``tests/tool/circuit.test`` holds gm of XMN1 times Rb between 0.6 and 1.4 at all nine corners on the hand design, with the greatest under 1.25 times the least. On the signed-off netlist the product lies between 0.866 and 0.979 (``::dewmoc::circuit::evaluate`` at commit 5caec9c).

Each PMOS copy is evaluated at its own source-drain voltage: the tail at VDD minus the tail node, the second-stage load at VDD minus vcm. OUT is held at vcm, as the follower holds it, n1 is the driver's gate voltage at the load's current, mir is the diode voltage of XMN3 at half the tail current, and the tail node is solved with the pair at half the tail current each. The start-up leg is solved as described under The search. Where XMS2 holds su under 0.1 V, the tables' lowest drain voltage, su is taken at 0.1 V, which overstates the leak. On the signed-off netlist the leak is then at most 2.7e-5 of the branch current, at ff_2v7_125 (the same evaluation). The supply current is the sum of both core branches, the leak, the tail, the second stage and the start-up pull-up.

First stage at dc
~~~~~~~~~~~~~~~~~

The systematic offset is found on the follower with no mismatch. The driver sets n1 at the load's current with OUT at the input, the tail and the pair are solved together with the pair at one gate voltage and their own drain voltages (mir and n1), and the mirror's diode voltage follows XMP4's current. The surplus of XMP5's current over what XMN4 sinks at n1 must be taken back by the input, so the offset is minus the surplus over gm1. The common-mode rejection at vcm is 1 / (\|gds5 - gds4\| / gm1 + gds3 (gds5 + gds_n4) / (2 gm1 gm3)), the pair's drain mismatch and the tail's own conductance acting through the mirror. The input range is where the gain error, d offset / d input by a 2 mV central difference, reaches 0.1 percent on either side of vcm, in 50 mV steps and then by bisection to 1 mV. No range is given where the error at vcm is already past 0.1 percent, as the cmrr bench does. Where the tail source's drain voltage falls under 0.1 V before the error reaches its bound, the tables end, and the edge is reported as a bound (``>2.198`` for the upper edge at 3.3 V). In the corner table of commit 4f94011 the bench's upper edge lies 0.18 to 0.31 V above that bound at every corner on the signed-off and fast-crossover designs.

Model quantities
~~~~~~~~~~~~~~~~

===========  =============================================================================================
quantity     from
===========  =============================================================================================
gm1          mean of XMP4 and XMP5
go1          gds of XMP5 and XMN4
gm2, go2     XMN5, and gds of XMN5 and XMP6
C1           gate of XMN5 less its gate-drain part, gate-drain and drain junction of XMP5 and XMN4
Cc           cap_cmim plate, plus the gate-drain capacitance of XMN5
CL           cload, drain junctions of XMN5 and XMP6, gate-drain of XMP6, and half the gate and half the
             gate-drain capacitance of XMP4 (INN), since its source and body, the tail, follow half of INN
Rz, Rb       rppd
===========  =============================================================================================

rppd and cap_cmim are computed from the kit's own files: the sheet resistance of the resistor corner from cornerRES.lib, and the width offsets, end resistance and temperature coefficients (tc1, tc2 of the body, tc1rc of the ends) from the rppd subcircuit and model in resistors_mod.lib; the area density of the capacitor corner from cornerCAP.lib, and the perimeter term and temperature coefficients from the cmim_core model in capacitors_mod.lib.

::

    R = rsh L / (W + 12 nm) (1 + tc1 dT + tc2 dT^2) + 2 rzspec / W (1 + tc1rc dT)
    C = (carea W L + cjsw 2 (W + L)) (1 + TC1 dT + TC2 dT^2),   dT = T - 27 C

``tests/tool/passives.test`` holds both to ngspice within 0.05 percent at three corners and temperatures (wcs at 125 C, bcs at -40 C, typ at 27 C).

Fault margins
~~~~~~~~~~~~~

The report evaluates two variants of the design at every corner beside the clean one: Cc at half its area (cc_area_halved) and the driver and its load at half their width and fingers, so that the second stage's current halves too (second_stage_halved). The worst phase margin, crossover and gain of each show before layout which rows would catch the fault, and sign-off has one fault entry for each row the tool names.

Device tables
-------------

The device tables under ``tables/`` hold DC characterisations of sg13_hv_nmos and sg13_hv_pmos made with ngspice 45. They cover the mos_tt, mos_ss and mos_ff corners of cornerMOShv.lib at -40, 27 and 125 C, and mos_sf and mos_fs at 27 C only, where the locked corners use them. The skewed corners are not the ss and ff devices mixed, so they have tables of their own. Each table is a gzip file of whitespace-separated rows over a grid of L (0.5, 1, 2, 2.5, 4, 8, 10 and 30 um), VSB (NMOS 0, 0.1, 0.2, 0.4, 0.7 and 1.2 V, PMOS 0), VDS (0.1 to 3.6 V at 14 points, closest around the saturation knee) and VGS (0 to 3.6 V in steps of 0.1 V). For the PMOS the voltages are magnitudes and the current is positive. The reference device is w = 4 um with ng = 1. The columns are the drain current per um of width, gm/ID, gds/ID, the total gate, gate-source and gate-drain capacitances (overlaps included), PSP's intrinsic drain-gate transcapacitance cdg (-dQd/dVg, no overlap) and the drain junction capacitance, all per um of width. The stored gate capacitance adds PSP's intrinsic cgg, both overlaps and the gate-bulk overlap. Header lines give the generating command, the reference geometry, and the gate-bulk overlap and outer fringe of one finger, which ``dewmoc/tables.tcl`` uses to scale to other finger counts. The kit's model is specified only up to L = 10 um, so the 30 um rows serve the start-up pull-up alone. The tables are regenerated with ``char/all [JOBS]`` (``make tables``), or one at a time with ``char/sweep DEVICE PROCESS TEMP``, and are never edited.

Along VGS, ln(ID/W) is interpolated as a cubic whose end slopes are the stored gm/ID, limited so that it never overshoots. Along VDS the same is done with gds/ID as the slope, and gds and the gate-drain capacitance are interpolated on their logarithms, because gds falls by a decade across the saturation knee. VSB and the other quantities take a monotone cubic through the neighbouring points. A length must be one of the table's, and a voltage outside the grid is refused. The drain junction scales with the drain area of the finger count alone, which reads it high for multi-finger devices. Narrow fingers are outside a 4 um table. The 0.5 um start-up pull-up XMS3 reads 1.345 uA at tt, 0.626 uA at ss_2v7_125 and 2.055 uA at ff_3v6_m40 in ``doc/tool_report.txt``, against 1.53, 0.68 and 2.42 uA in the op runs that the datasheet names (commit 5caec9c). That is 8 to 15 percent low, and at most 0.37 uA of the supply current.

``tests/tool/tables.test`` holds the tables to ngspice as follows. The direct figures come from an op run (id, gm, gds and the drain junction) and an AC run at 1 MHz (cgg, cgd and cdg) of the same device.

==============================  ==============================================  ==========================================
case                            points                                          bound
==============================  ==============================================  ==========================================
tables_slice_matches_committed  NMOS at L 2 um and PMOS at L 2.5 um, VSB 0,     1.5e-4 on every value, against the
                                tt, 27 C, rebuilt by char/sweep                 committed table
tables_on_grid_matches_op       one grid point of each reference device, tt,    2e-4 on id, gm, gds and the junction,
                                27 C                                            0.1 percent on cgg and cgd, 1 percent
                                                                                on cdg
tables_off_grid_matches_op      the hand design's pair, driver, mirror and      5 percent on id and gm, 10 percent on
                                core device at tt, 27 C                         gds and the junction, 3 percent on cgg,
                                                                                cgd and cdg
tables_off_grid_hot_corner      the same pair and driver at ss, 125 C           as tables_off_grid_matches_op
==============================  ==============================================  ==========================================

Results
-------

The corner table of commit 4f94011 (``doc/corner_table.rst``) sets the tool's figures beside ``signoff sim --schematic`` at all nine locked corners for three netlists: the signed-off netlist (the tool's design, netlisted by xschem), the earlier hand-sized design (``tests/cases/hand_design.spice``) and ``tests/cases/fast_crossover.spice``, which the tool sized from ``tests/cases/fast_crossover.design`` with a crossover target of 6.6 MHz (8.68 MHz at tt). ``tests/tool/corners.test`` repeats the op and loop comparison for the three netlists at the nine corners and holds the supply current and the crossover within 10 percent, the gain within 1 dB and the margin within 1 degree. The tool's worst disagreements in that table are:

==========================  ==============  ============  ===============  ==================
netlist                     supply current  dc gain       crossover        phase margin
==========================  ==============  ============  ===============  ==================
miller_opamp.spice          -1.9 percent    +0.34 dB      +2.2 percent     -0.18 to -0.05 deg
hand_design.spice           +0.9 percent    -0.14 dB      +1.5 percent     -0.41 to +0.45 deg
fast_crossover.spice        -1.7 percent    +0.29 dB      +1.7 percent     -0.52 to -0.28 deg
==========================  ==============  ============  ===============  ==================

The systematic offset agrees within 0.05 mV and the lower edge of the input range within 25 mV. The rejection agrees within 2.1 dB except at ss_2v7_125, ff_2v7_125 and ss_3v6_125_rcfast, where the tool reads 6.0 to 20.9 dB low on its two designs, whose matched mirrors leave a rejection above 103 dB. Over 30 mismatch samples at tt the schematic reads an offset sigma of 0.939 mV on the hand design against the tool's 1.005 mV, and 0.928 mV on the fast design against 0.761 mV. The signed-off design's figures are given below. The sigma of 30 samples is itself uncertain by about 13 percent.

The page Proof on the transistor netlist (made at commit c0a1cf2) gives p1, p2, the zero, the crossover and the margin against ngspice's .pz and the loop bench at tt, ss_2v7_125 and ss_3v6_125_rcfast for the signed-off and hand designs. The zero of Rz and Cc is taken from a rational fit of the .ac transfer, because ngspice's .pz returns it at some corners only from one of its search's start points. ``tests/tool/transistor.test`` runs the proof on the signed-off design at tt and ss_2v7_125 and on the hand design at tt.

The signed-off design
~~~~~~~~~~~~~~~~~~~~~

The signed-off design comes from ``designs/miller_opamp.design``, which holds the second stage to at least 20 units for the rising slew, because the tool has no slew model yet. The crossover then binds. Cc's floor of 2.5 pF and the crossover target of 3.3 MHz at ss_2v7_125 need five tail units, and the crossover lands 0.1 percent over its target with Cc at 2.58 pF. The margin is far over its aim, and the offset sigma leaves 20.6 percent of its 1.4 mV aim with the mirror at 4 um. The sign-off run of commit 883d824 on the extracted netlist meets every binding row at all nine corners and every stretch row but the VSS rejection. At each binding row's worst corner:

====================  =================  =========  =====================  ======================
row                   corner             tool       schematic, corner      extracted, sign-off
                                                    table of 4f94011       run of 883d824
====================  =================  =========  =====================  ======================
dc_gain               ff_2v7_125         89.26 dB   89.08 dB               89.08 dB
unity_gain_frequency  ss_2v7_125         3.303 MHz  3.274 MHz              3.273 MHz
phase_margin          ff_2v7_125         72.20 deg  72.31 deg              71.62 deg
supply_current        ss_3v6_125_rcfast  101.9 uA   102.4 uA               101.8 uA
offset_sigma          tt                 1.112 mV   1.347 mV, 30 samples   1.025 mV, 30 samples
====================  =================  =========  =====================  ======================

The tool's column is that of ``designs/miller_opamp.sizes``. The figure of merit, the worst crossover times 10 pF over the worst supply current, is 324.1 MHz pF/mA in the tool and 321.5 after extraction.

The margin aim of 58 degrees keeps 3 degrees over the limit for what the tool does not see. Half a degree covers the model's disagreement with the loop bench, which the table of worst disagreements above puts at 0.18 degrees at most on the signed-off design. 1.5 degrees allow for the layout's wiring, and on the signed-off layout the extraction lowers the worst margin by 0.69 degrees (the phase_margin row of the table). One degree covers the corners between the locked ones, where the crossing run of commit d8aa377 found the worst margin at 71.10 degrees (x_sf_2v7_125_rbcs_cbcs), 0.52 degrees under that of ff_2v7_125 in the sign-off run.

``PDK=ihp-sg13g2 tclsh tests/benchmark/nine_corners.tcl --jobs 2`` at commit 5caec9c, on one core of a shared machine, timed one nine-corner evaluation of ``netlist/miller_opamp.spice`` by the tool at 1.706 s against 4.909 s for one ``signoff sim --schematic`` run of the op and loop benches at one job, a ratio of 0.348. Its worst disagreements were -1.94 percent in supply current (ff_3v6_m40_rcslow), +0.342 dB in gain and +2.16 percent in crossover (ss_2v7_m40), and -0.184 degrees in margin (sf_3v3_27).

Faults predicted
~~~~~~~~~~~~~~~~

The fault margins of the signed-off design in ``doc/tool_report.txt`` predict both layout faults caught. Neither moves the gain.

==============================  =================  ==============================  ================================
fault and row                   clean in the tool  faulted in the tool             faulted, sign-off run of 883d824
==============================  =================  ==============================  ================================
cc_area_halved, margin          72.20 deg          48.69 deg at ff_2v7_125         47.77 deg at ff_2v7_125
second_stage_halved, margin     72.20 deg          51.77 deg at ss_3v6_125_rcfast  51.33 deg at ss_3v6_125_rcfast
second_stage_halved, crossover  3.303 MHz          2.692 MHz at ss_2v7_125         2.670 MHz at ss_2v7_125
==============================  =================  ==============================  ================================

The starting budget (``doc/tool_budget_report.txt``) gives back 70.3 uS, 0.806 mS and 5.03 uA at tt. It meets every binding row the tool predicts: 73.07 dB at ff_2v7_125, 3.200 MHz at ss_2v7_125, 71.21 degrees at ff_2v7_125 and 182.1 uA at ss_3v6_125_rcfast. Its crossover clears the limit by 7 percent where the signed-off design clears it by 10 percent in the tool. The budget's larger gm2 puts p2 far out, so with the second stage halved its worst margin is still 55.12 degrees and that fault would escape the phase_margin row, though its crossover of 2.889 MHz at ss_2v7_125 would fail the unity_gain_frequency row. Cc at half area still fails the margin, at 49.93 degrees.

Not modelled
------------

The model holds pbias and nbias at ac ground and leaves out the tail node's capacitance and the drain junctions that the pair's n-well on the tail couples to its drains. In the corner table of commit 4f94011 it reads the margin up to 0.52 degrees under the loop bench on the tool's designs and within 0.45 degrees either way on the hand design. Its loop figures take both pair devices at half the tail current, while the dc figures of the first stage solve them apart. Temperatures other than -40, 27 and 125 C and the skewed processes away from 27 C have no tables and are refused. The upper edge of the input range is a bound where the tail leaves the tables.
