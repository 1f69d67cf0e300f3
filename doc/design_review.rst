Design review
=============

The table of findings R1 to R10 of the first review of the plan is not written yet. Each finding's test or run is named where its part is built.

Second review of the plan
-------------------------

Three cases came from a second reading of the plan and the specification. Each held for the plan and was run in the shortest simulation that shows it.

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
     - Not built yet. The pending row of the crossing runs says that every binding row's bench runs on each crossing and that the runs are repeated on the final extracted netlist.
     - none yet
   * - 3
     - The forced zero-current start-up run names bias gates inside the block. An .ic on a missing node only warns, so the run could begin from the normal state and pass with a dead start-up leg.
     - The bench reads each forced gate at t = 0 and prints no figure when a node is missing or lies more than 5 mV from its forced value. The layout labels nbias, pbias and the other inner nets with their schematic names. OUT is held at VSS too, because with the bias gates held alone the held operating point failed to converge on some extractions, and ngspice's transient fallback then started the run from the normal state (seen at fs_3v3_27 and ff_3v6_m40 in repeated sign-off runs; the bench refused a figure each time).
     - ``tests/cases/startup_missing_node.sh`` (no nbias, no started figure), ``tests/cases/startup_forced_value.sh`` (nbias or OUT 4 mV off its forced value prints a figure, 6 mV off or at a normal-state voltage prints none) and ``tests/cases/startup_dead_leg.sh`` (started reads 0 with the start-up drain open).
