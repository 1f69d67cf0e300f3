Design review
=============

Review of the architecture
--------------------------

The review of Dewmoc architecture before any design work, recorded in the Design review of the plan, raised ten findings, R1 to R10. Each row gives the case that failed, the fix, and the test or run that covers it. A finding whose part is not built yet says so, and its rows stay on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - finding
     - severity
     - failing case
     - fix or reason for none
     - test or run
   * - R1
     - high
     - A sizing tool that holds the tt currents at every corner misses the constant-gm bias, which draws up to about twice the tt current at ss_3v6_125_rcfast, and the moves of rppd and cap_cmim with their corners.
     - ``bin/dewmoc`` evaluates all nine locked corners. At each it solves the constant-gm core from the device tables of the corner's process and temperature, with rppd from cornerRES and its temperature coefficients and cap_cmim from cornerCAP, both read from the kit's model files. Every current follows from the core, so none is held at its tt value.
     - ``tests/tool/corners.test``: the tool's supply current, dc gain, unity-gain frequency and phase margin at all nine corners against ``signoff sim`` of the op and loop benches on the schematic, within 10 percent, 1 dB, 10 percent and 1 degree, for the signed-off netlist, the tool's own and the tool's design at twice the crossover. ``doc/corner_table.rst`` holds both at all nine corners. ``passives_decide_the_rows`` in ``tests/tool/circuit.test``: a design with a 44 um Cc meets every row the tool predicts at ss_2v7_125 with typical passives and misses the unity-gain frequency with wcs ones. The figures are in the note on the sizing tool.
   * - R2
     - high
     - The first starting budget of Dewmoc architecture (gm1 60 uS, Cc 2.5 pF) gave 2.83 MHz at ss_2v7_125 against the 3 MHz limit.
     - The input pair was widened to 8 fingers of 30 um by 2.5 um for gm1 of 77 uS at tt, with Cc at 2.41 pF and the tt supply current near 126 uA.
     - The loop bench at ss_2v7_125 on the extracted netlist, 3.437 MHz in the sign-off run of ``.ci/run`` at commit f82652c.
   * - R3
     - high
     - Halving the driver alone moves the phase margin only 4 to 5 degrees, so a sound design does not catch that fault.
     - The fault halves the whole second stage (XMN5 and XMP6 at half their fingers) in the sizes file, from which the schematic and the layout are both built, so its current halves too. The tool predicts that it also pulls the crossover under its limit, so the fault has a second entry for that row.
     - The tool's fault margins (``doc/tool_report.txt``) predict 51.77 degrees at ss_3v6_125_rcfast and 2.692 MHz at ss_2v7_125. The sign-off run of commit 883d824 caught ``second_stage_halved`` with 51.33 degrees at ss_3v6_125_rcfast and ``second_stage_halved_crossover`` with 2.670 MHz at ss_2v7_125, both on the extracted netlist. ``tests/cases/fault_layouts_lvs.sh`` holds the faulted layout to LVS.
   * - R4
     - high
     - A finger moved out of the common centroid shifts the offset by microvolts, far under what fails the offset row, and an extracted netlist carries no positions to hang a gradient on.
     - Not built yet. The common-centroid pair and the structure check that finds a moved finger in the GDS come with the layout's later step. The offset row's part of the fault stays a listed miss.
     - None yet (``dewmoc:layout:common_centroid``, ``dewmoc:check:layout_structure``, ``dewmoc:fault:finger_out_of_centroid`` and ``dewmoc:fault:finger_offset_row`` are pending).
   * - R5
     - medium
     - A start-up check that compares the bias with its own final value passes a leakage-level end state.
     - Each run's end state is held to the same deck's .op at full VDD within 10 percent (supply current) and 10 mV (OUT against INP). A third run starts from a forced zero-current state set by .ic without uic.
     - The planted fault start_up_disabled (start-up drain open in both views) is caught by the start_up row at all nine corners in every sign-off run. ``tests/cases/startup_supply_band.sh`` and ``startup_follow_band.sh`` put a step just inside and just past each band.
   * - R6
     - medium
     - A wrapped phase read a loop with Cc ineffective as a margin of 352 degrees.
     - Phase from cph(), its sign taken from the 10 Hz reading. A margin outside 0 to 180 degrees or a second crossover prints no figure.
     - ``tests/cases/loop_cc_removed.sh`` (Cc removed: the bench logs a margin of -32.6 degrees and prints no figure, on the signed-off netlist at commit 5caec9c), ``loop_margin_floor.sh``, ``loop_margin_ceiling.sh`` and ``loop_single_crossover.sh``.
   * - R7
     - medium
     - CACE and signoff cannot agree to 1 percent on a sampled figure, and the phase margin moves about 1 percent between schematic and extraction.
     - Not built yet. The comparison is to be made on one netlist at tt, deterministic figures only.
     - None yet. CACE has not been run (``dewmoc:sizing:cace_datasheet`` and ``dewmoc:view:cace_datasheet`` are pending).
   * - R8
     - medium
     - Magic writes rppd without EXTBlock, and contact bars on the resistors break CntB.h1.
     - The layout script draws both resistors with ``bar 0`` and puts EXTBlock (111/0) over each through a mask-hints property of the top cell.
     - The kit's DRC reports no violation in every sign-off run. Without EXTBlock the DRC raises no Rppd.d marker at all, because the rule only measures an EXTBlock that is there, but LVS then finds no rppd in the layout. The planted fault extblock_missing drops the mask hint and is caught by LVS.
   * - R9
     - low
     - A 0.1 percent gain-error edge in the inverting stage measures loop gain, not swing, once the open-loop gain nears 70 dB.
     - The swing bench takes the edge where the incremental gain has moved 1 percent from its value at vcm, with reltol 1e-5 so that a 1 mV step is read cleanly.
     - ``tests/cases/swing_clip_model.sh`` (a stage clipping at known levels in both orders, and knees at 0.9 and 1.1 percent). The swing bench at ss_3v6_125_rcfast on the extracted netlist, 0.179 V from VSS and 0.270 V from VDD in the sign-off run at commit f82652c.
   * - R10
     - low
     - VSS ripple reaches the driver's gate through Cc, so the rejection at 10 kHz is about gm1 / (2 pi f Cc), near 50 dB.
     - None in the topology, because the row is a stretch row. The limit is stated in the notes on the amplifier and the row is printed with its figure.
     - The psrr bench at all nine corners in every sign-off run. At commit f82652c it read 51.03 dB at ss_3v6_125_rcfast and missed 55 dB at eight corners.

Second review of the architecture
---------------------------------

Three cases came from a second reading of Dewmoc architecture and the specification. Each held for the architecture as it then stood and was run in the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - case
     - failing case
     - fix
     - test or run
   * - 1
     - The loop bench took the phase margin relative to the phase at 10 Hz. A high-gain loop already lags there (about 11 degrees for 90 dB and a 50 Hz first pole), and the lag read as extra margin.
     - The 10 Hz phase only gives the probe's sign. Its nearest multiple of 180 degrees is subtracted, never the phase itself.
     - ``tests/cases/loop_two_pole_model.sh``: a 90 dB model with its first pole at 50 Hz reads 51.0 and 60.0 degrees against true margins of 51.0 and 60.0. A bench that subtracts the 10 Hz phase reads 62.3 and 71.3.
   * - 2
     - The crossings that the nine corners leave out were to be closed with the op bench alone, which sees only supply current, and only once, before the amplifier is resized.
     - ``crossings/run`` runs the bench of every binding row (op, loop, offset, psrr and startup) on the RC-extracted netlist at 180 crossings: each of the five processes at both supply ends and both temperature ends, against every pair of resistor and capacitor corners. The runs must be repeated whenever the amplifier or its layout changes, before the corners count as closed again.
     - The crossing report in ``doc/`` names its run and copies the worst figure, place and status of each row from the tables of ``signoff sim``. In the run of commit 5156cda every binding row was met at all 180 crossings, the unity-gain frequency at 3.437 MHz at worst (ss, 2.7 V, 125 C, both passives at wcs).
   * - 3
     - The forced zero-current start-up run names bias gates inside the block. An .ic on a missing node only warns, so the run could begin from the normal state and pass with a dead start-up leg.
     - The forced run holds nbias, tail, mir, n1 and OUT at VSS and pbias and su at VDD, reads each of them at t = 0, and prints no figure when a node is missing or lies more than 5 mV from its forced value. The layout labels these nets with their schematic names. The inner nodes are held as well as the bias gates because, with the gates and OUT held alone, the held operating point failed to converge on some extractions, and ngspice's transient fallback then started the run from the normal state (seen in earlier sign-off runs, at ss_2v7_m40 among other corners, where the bench refused a figure each time).
     - ``tests/cases/startup_missing_node.sh`` (no nbias, no started figure), ``tests/cases/startup_forced_value.sh`` (nbias, OUT, mir or su 4 mV off its forced value prints a figure, 6 mV off or at a normal-state voltage prints none) and ``tests/cases/startup_dead_leg.sh`` (started reads 0 with the start-up drain open).

Review of the signed-off amplifier
----------------------------------

A second measurement of the signed-off amplifier, recorded in the Design review of the plan, section Review of the signed-off amplifier (A1 and A2), found two faults. Its confirmations of the loop, the VDD rejection and start-up came from runs outside the project, which the project has not repeated, so these notes quote none of its figures. Each row below gives the project's own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - fault
     - severity
     - failing case
     - fix or reason for none
     - test or run
   * - A1
     - medium
     - The NMOS mirror (4 um by 10 um) needs far more gate voltage than the driver XMN5 (20 um by 1 um) at their currents. At ss_3v6_125_rcfast mir sits at 1.648 V and n1 at 1.025 V, so XMP4 keeps 0.486 V from source to drain and its gds is 0.253 uS against 0.069 uS for XMP5 (``benches/operating_point.sh ss_3v6_125_rcfast`` (then ``doc/operating_point.sh``) at commit a280a75). The common-mode rejection follows gm1 / abs(gds4 - gds5) within 0.45 dB at all nine corners and is 52.53 dB at worst. The same cause gives a systematic offset of -0.59 mV at tt and -1.88 mV at ss_3v6_125_rcfast, and leaves no 0.1 percent input range at ff_2v7_125 and ss_3v6_125_rcfast. No binding row fails.
     - None in this step: the mirror is resized by the sizing tool, which is to match the mirror's and the driver's gate-source voltages at every corner. The notes on the amplifier now give this cause in place of the tail's output resistance, with the figures of each corner.
     - The stretch rows systematic_offset, cmrr_1k, input_range_low and input_range_high at all nine corners in every sign-off run; at commit a280a75 they miss at 6, 4, 4 and 3 corners, and ``signoff/pending`` lists each with its worst figure. ``tests/cases/cmrr_hand.sh`` holds the cmrr bench to gm1 / abs(gds4 - gds5) within 1 dB at ss_3v6_125_rcfast (52.46 against 52.53 dB).
   * - A2
     - medium
     - The op, offset and psrr benches ran at ngspice's default reltol of 1e-3, at which Newton iteration can stop with OUT short of its solution. On the schematic, mismatch sample 263 of the tt draw reads 1.449 mV there and 0.871 mV at 1e-4 to 1e-7. Each extraction names its nets differently, so which samples move changes from run to run, and the sigma of one design could differ between runs.
     - The three benches run at reltol 1e-5, as the cmrr and swing benches already did.
     - ``tests/cases/offset_tolerance.sh``: sample 263 at the deck's tolerance and a decade tighter agrees to 0.01 mV, and a copy of the deck without its tolerance line moves it by 0.58 mV, which the test requires. The sign-off run of commit a280a75 reads a sigma of 0.88839 mV; its 30 sample decks rerun at the default tolerance read 0.88836 mV.
   * - inputs
     - low
     - The datasheet did not say what drives INP and INN; a series resistance at either input lowers the phase margin and crossover.
     - The datasheet names the benches' sources and this limitation.
     - None: no bench runs a resistive source.

Review of the tool's planned changes
------------------------------------

A reading of the tool's planned repairs, its wider search and its remaining rows against its code, with three checks in a copy, is recorded in the Design review of the plan, findings T1 to T5. Each row below gives the project's own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 31 32 32

   * - finding
     - failing case
     - fix or reason for none
     - test or run
   * - T1
     - The margin repair as planned named a gate-drain path between n1 and the inverting input, which the circuit does not have: XMP4, whose gate is on INN, drains into mir, and XMP5, which drains into n1, has its gate on INP, held by the bench. A capacitance added along that path could have been tuned until the margin agreed. Scaling gm2 by the tables' 2.7 percent error moves the tool's margin of its own design by 0.86 degrees at tt and 0.84 degrees at ff_2v7_125, so a bound of 0.5 degrees was tighter than the tables support.
     - The tables hold PSP's intrinsic drain-gate transcapacitance cdg, and the first stage's transfer carries it only along the paths the circuit has: XMP4 on half of INN into mir, with its gate-drain overlap on all of INN, XMN4 from mir into n1, and XMP5 through its source, which follows half of the input, into n1. XMN3's own gate-drain charges leave the mirror node, which its diode connection shorts, and INN's gate loads OUT by half its gate and half its gate-drain capacitance. No other capacitance is added. The margin is held within 1 degree, with 0.5 as the aim.
     - ``tests/tool/corners.test`` at all nine corners for ``netlist/miller_opamp.spice``, ``netlist/miller_opamp_tool.spice`` and ``tests/cases/fast_crossover.spice`` (twice the crossover, 8.68 MHz at tt), margin within 1 degree of the loop bench. In the corner table of commit 229a533 the worst disagreements are +0.45, -0.40 and -0.52 degrees. ``tables_on_grid_matches_op`` and ``tables_off_grid_matches_op`` in ``tests/tool/tables.test`` hold the tables' cdg to an AC run of the drain current within 1 and 3 percent, and the ``first_stage`` cases in ``tests/tool/twonode.test`` hold the transfer to hand-worked zeros and coefficients.
   * - T4
     - Flipping the convergence test of the pair's Newton steps in ``follower_offset`` left every result of the tool within numerical noise, so a case that failed on it would have pinned noise.
     - ``follower_offset`` returns the pair's surplus current at its last Newton step, the step whose currents the offset uses, and a case bounds it. The flipped test moves the systematic offset of the hand design's netlist (``tests/cases/hand_design.spice``) at tt by 0.83 uV (-0.5952 to -0.5944 mV) and the tool's own by about 0.06 nV.
     - ``follower_newton_residual`` in ``tests/tool/circuit.test``: at tt the residual of the hand design's netlist is 6.3e-10 of the tail current, under the bound of 1e-9, and 1.05e-3 with the test flipped.
   * - T5
     - The planned repair called the 112.5 uA at ff_3v6_m40_rcslow in the note on the sizing tool unsourced. It is the op bench on the schematic netlist in the corner table of commit dc6e342, while the datasheet's 112.0 uA for the same corner is the extracted netlist's in the sign-off run of commit a280a75, and neither text named its netlist, so the two read as one figure in two values. It also placed a comment over the proc above ``startup_check`` in ``dewmoc/size.tcl``, but its first line describes ``predictions``, the proc below.
     - Both figures name their netlist and run, and the comment line moved to ``predictions``. The same pass corrected the comments over ``table_temp`` and ``variant`` in ``dewmoc/circuit.tcl`` and the start-up current of XMS3 in the datasheet, which read about 1 uA and is 1.53 uA at tt and 0.68 to 2.42 uA over the nine corners.
     - None beyond the reading. ``benches/operating_point.sh`` at commit 6ced4e4 on the schematic netlist reads 112.55 uA at ff_3v6_m40_rcslow and the XMS3 currents above.

Review of the landed tool and block
-----------------------------------

A review of the landed work at commit b411c29 measured the signed-off block again and probed the tool's own checks. The block held, and the tool's checks failed in the seven cases below, each with its fix and the case or run that now holds it.

Loose reading in match
~~~~~~~~~~~~~~~~~~~~~~

``bin/dewmoc match`` ignored parameters it did not know, rounded ``ng`` and truncated ``b``. With ``b=0.9`` on XRZ the xschem netlist simulates at 6.44 MHz and 93.1 degrees at tt against 4.34 MHz and 77.3 degrees without it, and ``match`` still printed ``MATCH``. The same parameter on XRB halves the supply current and was matched too.

The netlist reader now takes only the parameters that the project writes for each kind, reads ng, m and b as whole numbers, and refuses any other parameter, a fractional count or a parameter given twice, naming the device and the parameter. ``match`` compares every value exactly as written, so ``30u`` and ``30e-6`` agree and a width 2 nm off does not. ``match_bends_fraction_XRZ``, ``match_bends_fraction_XRB``, ``match_fingers_fraction``, ``match_unknown_mos_key`` and ``match_unknown_resistor_key`` in ``tests/tool/xschem.test`` hold it, and ``tests/cases/xschem_match.sh`` puts ``b=0.9`` on Rz in the schematic, netlists it with xschem and requires the refusal.

Signoff tables cut short
~~~~~~~~~~~~~~~~~~~~~~~~

The corner page and ``crossings/report.py`` read the ``spec/table.md`` of a signoff run as it came, so a table cut after some rows read as a shorter specification. Both now work out from the bench folders beside the table every row that the run must have written, and refuse a missing row, a row of a bench that did not run, or a row whose figure, limit, unit or status does not parse or differs from the specification, naming the file and the row. ``pages_table_cut`` and ``pages_table_garbled`` in ``tests/tool/pages.test`` and ``tests/cases/crossings_report.sh`` apply a table cut after its third row and one with a garbled figure to a real signoff run kept in ``tests/fixtures/signoff_sim``.

Corner table without the device tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bin/dewmoc corners`` with the tables folder moved away exited 0 and wrote a corner table whose every tool column read n/a. It now checks the tables and evaluates every netlist at every corner before any bench runs, and exits non-zero when the tool cannot evaluate a corner. ``tests/cases/corners_missing_tables.sh`` points ``--tables`` at a missing folder and requires exit 1, the folder named and nothing written. The ``corner_page_*`` cases in ``tests/tool/corners.test`` hold the refusals of a missing table file, a missing or unreadable netlist, a netlist the tool cannot evaluate and a specification without the sampled offset row or the tt corner.

Finger widths off the generator's grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tool put finger widths on a 5 nm grid, while the kit's device generator draws them on 10 nm. The sizes gave XMN3 and XMN4 13.38 um in 4 fingers (3.345 um each) and XMN5 31.56 um in 8, and the extracted netlist of the sign-off run held 13.40 um and 31.60 um. LVS passed within its tolerance, but the extracted block was not the one the tool sized.

Every finger width is now rounded up to the 10 nm grid, never under the kit's wmin, so that no device comes out narrower than its current and gm/ID asked for, and the search judges the design with the rounded widths. The re-sized design moves XMP4 and XMP5 to 60.64 um, XMN3 and XMN4 to 13.4 um and XMN5 to 31.6 um. Cc stays at 2.58 pF. ``fingers_on_generator_grid`` in ``tests/tool/size.test`` sizes a design at tt and finds every finger of every multi-finger device on the grid, ``off_grid_finds`` shows that its check finds the old mirror, and ``finger_grid_edges`` and ``finger_grid_wmin`` in ``tests/tool/budget.test`` hold the rounding at its edges.

Netlist written with missing symbols
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the NMOS symbol's name misspelled in the schematic writer, xschem exits 0 and writes ``IS MISSING`` comments in place of seven devices, and ``make netlist`` wrote that netlist as if it were complete. The rule now removes the old netlists before xschem runs, and refuses a raw netlist that is empty, holds ``IS MISSING`` or has another device count than the sizes file, leaving no netlist. ``tests/cases/netlist_complete.sh`` runs ``make netlist`` on copies of the project: the clean copy passes, and the misspelled symbol (``netlist_missing_symbol.patch``), a dropped Cc (``netlist_dropped_device.patch``), a missing sizes file and an empty or device-less netlist each fail with no netlist left.

Zero of Rz and Cc lost by .pz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_2v7_125 and ss_3v6_125_rcfast ngspice's .pz returned the zero of Rz and Cc only at one of its start points, so the proof compared the tool with a right-half-plane zero near 4.8e8 rad/s and read 110 and 113 percent off. The proof now takes the zero at every corner from a rational fit of the open loop's .ac transfer over a decade either side of the crossover. On the hand design at tt, where .pz finds the zero, the fit agrees with it to 1.4e-5. On the re-sized design .pz loses the zero at tt as well (it picked 5.46e8 rad/s), so the comparison with .pz is made on the hand design. The transistor proof of commit c0a1cf2 puts the tool within 0.3 percent of the fitted zero at both corners (-4.781e7 against -4.795e7 rad/s at ss_2v7_125). ``fit_hand_zero``, ``fit_hand_right_half_zero`` and ``fit_zero_tolerance_edges`` in ``tests/tool/proof.test`` hold the fit to hand-worked zeros of the two-node circuit and to the proof's 15 percent on both sides, ``transistor_fit_against_pz_tt`` in ``tests/tool/transistor.test`` holds it to .pz, and ``transistor_signed_off_ss_2v7_125``, the former listed miss, now passes.

One-token changes the cases missed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Of a draw of 60 one-token changes of the tool's code (seed 1226), fourteen survived the whole tool suite, and five more were caught only by ``generated_current``, which fails on any change of the committed outputs and so stops guarding a formula once the outputs are regenerated. Each now has a case that pins its formula or branch by a hand calculation or a boundary input. Each case was run on a copy with its change applied and failed there.

================================  ==========================================================================
change                            case that catches it
================================  ==========================================================================
pages.tcl, spans of a heading     ``pages_table_heading_widens_last_column``, ``pages_table_second_group_widens`` and ``pages_table_groups_keep_their_columns``, small tables written out by hand
passives.tcl, TC2 of the plate    ``passives_side_for_tc2``, a 400 um plate at 125 C from the kit's coefficients
report.tcl, Hz and units          ``report_hz_over_two_pi``, ``report_complex_root_hz``, ``corner_text_model_units`` and ``report_placement_ratio``
size.tcl, start-up message        ``startup_leak_message_units``, the whole message for a 33 nA leak on a 2.5 uA branch
proof.tcl, pick without p1        ``pick_no_real_pole``, ``pick_real_pole_first`` and ``pick_real_pole_after_pair``
twonode.tcl, root bracket         ``real_root_constant_term_largest``, (s + 2)(s^2 + s + 5)
twonode.tcl, zero with Rz         ``approximate_zero_with_rz_by_hand`` and ``approximate_zero_at_rz_of_one_over_gm2``
twonode.tcl, third pole at zero   ``nulling_resistor_third_pole_at_zero``, C1 on the edge and a part in 1e9 either side
size.tcl, Cc window               ``place_cc_window_edges`` and ``place_cc_step_past_window``, crossovers at both edges and just past
budget.tcl, XMN2's drain          ``budget_core_balanced_at_tt``, VGS1 = VGS2 + V(src) within one 5 nm step of Rb
circuit.tcl, node capacitances    ``node_capacitances_by_hand``, C1, CL, Cc and the mirror node summed by hand at tt
================================  ==========================================================================

The change to the merge of a conjugate pair in the cubic solver altered no result: on 600,000 cubics whose roots the solver returned correctly, the output was the same with and without it, because Newton's polish keeps a pair exactly conjugate. The merge has been removed. Writing these cases found a fault of the solver itself: for (s + 3.1)(s + 4.2)(s + 5e8) it returned -3.65 +- 0.77j, because its first root was the far one and dividing it out from the top lost the two small roots. It now divides a larger first root out from the constant term. ``cubic_close_pair_far_root``, ``cubic_close_pair_near_root`` and ``cubic_real_roots_draw`` (2000 cubics of three real roots from 1 to 1e9 rad/s, seed 30, four of which failed before) hold it. The sizes, the netlist and both tool reports came out unchanged after both changes.

Review of the comments and documents
------------------------------------

A reading of the tool's code, the documents, the design file and the README against the house style, at commit 5caec9c, found the code sound in structure and the text out of step with the style and, in places, with the design. None of the changes below alters the tool's behaviour: the tool suite gives the same result, and ``bin/dewmoc size`` and ``bin/dewmoc report`` write files identical to the committed sizes file, netlist and report.

Comments that explain where a label serves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Of the 282 comment lines in ``dewmoc/*.tcl``, 20 (7 percent) were labels of two to five words without a period, and many comments restated or defended the line below. The comments now name each step in a bare label, and a sentence stands only for a hazard, a workaround, an unusual value or a unit, giving the action and then its reason. Of 485 comment lines, 303 (62 percent) are now such labels. One comment that claimed ``::dewmoc::spec::meets`` reports by how much a row misses was wrong, since it returns only 0 or 1, and is gone. The only code that changed is the split of ``read_table`` below and the title of the corner page, which ``git diff -w`` shows, and the planted-bug patches under ``tests/`` still apply without fuzz.

History in the reference documents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The datasheet and the note on the sizing tool said what earlier designs and runs had done. Those sentences now stand in the design notes, in the sections "The datasheet's earlier figures" and "The sizing tool", each with the run or commit that gave its figure. The note on the sizing tool now opens with ``bin/dewmoc size``: its options, what it reads and writes, and a run at commit 5caec9c whose sizes file and netlist came out identical to the committed ones.

Figures that did not hold
~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up section of the note on the sizing tool gave the hand design's XMS2 of 2 um by 1 um and its 112.5 uA at ff_3v6_m40_rcslow as the signed-off design's. It now gives the 8 um by 1 um of the sizes file, su under 0.1 V at every corner, and 53.8 uA in the tool against 54.5 uA after extraction at that corner in the sign-off run of commit 883d824. Every other figure of the documents was read against the run it names; the figures that did not hold were corrected, among them the hand design's start-up leak in the design notes (15 percent of the core current, not 9, from op runs at commit 5caec9c) and the fault margins of the design review, which were those of the design before the finger grid.

Titles and names
~~~~~~~~~~~~~~~~

The corner table had no title, the README did not name the datasheet's file, and several files called the architecture "the plan" and cited work orders. The corner page's writer now titles the page, the README's table of paths names ``doc/miller_opamp.rst``, and the architecture is called by its title. ``tests/tool/pages.test`` and ``tests/tool/corners.test`` pass with the titled page.

One procedure that read, checked and indexed a table
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``read_table`` in ``dewmoc/tables.tcl`` ran to 187 lines. Eight kinds of fault that it refuses had no case, so a split could have changed their message or their order unnoticed. ``tables_unreadable_file`` and ``tables_header_faults`` in ``tests/tool/tables.test`` now reach each refusal by its exact message, the latter with four files of two faults each to hold the order of the checks, and both passed before the split. ``read_table`` now calls ``read_text``, ``read_header``, ``read_rows``, ``find_grid``, ``check_grid`` and ``finger_constants``, and ``find_grid`` takes each of its four axes from one procedure, ``axis``, where four copies of the same loop stood. The 22 committed tables read to the same result as before: by length and CRC32 of each result after the split, and byte for byte after the axes change.
