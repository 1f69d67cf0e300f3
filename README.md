# Dewmoc

Dewmoc sizes, draws and signs off `miller_opamp`, a two-stage Miller-compensated amplifier on the IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd). The amplifier is the error amplifier of an on-chip 2:1 switched-capacitor step-down converter running from 2.7 to 3.6 V over -40 to 125 C with a 10 pF load. It carries its own constant-gm bias and start-up leg, so it needs only a supply. The project is for the designers who use the block in the converter and for those who change it.

| port | direction | meaning |
|---|---|---|
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | amplifier output, 10 pF load |
| VDD | supply | 2.7 to 3.6 V |
| VSS | supply | ground and substrate |

The design, its hand calculation and its sign-off figures are described in the datasheet and design notes under `doc/`. The sizing tool `bin/dewmoc` evaluates the amplifier's two-node model at every locked corner from device tables swept in ngspice, sizes the amplifier from a design file with `bin/dewmoc size`, and is described in the note on the sizing tool. The schematic under `xschem/` and the netlist that xschem writes from it (`netlist/miller_opamp.spice`) are drawn by `bin/dewmoc schematic` from the tool's sizes, and `bin/dewmoc match` holds that netlist to the tool's own (`netlist/miller_opamp_tool.spice`) device by device. The layout script reads the same sizes file, so the block that is laid out and signed off is the tool's design. The earlier hand-sized design is kept as `tests/cases/hand_design.spice` for the tool's proof and corner table.

## Commands

On a fresh machine of the project's kind, from the repository root:

    make          # sizes the amplifier with the tool, writes the schematic from the sizes, netlists it with xschem, draws the layout with Magic, runs sign-off
    make test     # runs the project's own test cases and the tool's tests, then sign-off, as CI does

`.ci/run` installs the Debian packages it calls, checks for the EDA tools of the machine's image and runs `make test`. Both commands need `PDK_ROOT` to hold `ihp-sg13g2`.

The steps that CI does not run rewrite committed files and are run by hand, each with the make target below (`JOBS=N` sets the parallel runs, 4 by default). `make` runs `make size` before sign-off, and CI runs none of them.

| target | command | writes |
|---|---|---|
| `make tables` | `char/all` | the device tables under `tables/` |
| `make size` | `bin/dewmoc size` | `designs/miller_opamp.sizes`, `netlist/miller_opamp_tool.spice`, and the schematic and symbol under `xschem/` |
| `make proof` | `bin/dewmoc proof` | `doc/transistor_proof.rst` |
| `make corners` | `bin/dewmoc corners` | `doc/corner_table.rst` |
| `make crossings` | `crossings/run` | `doc/crossings.rst` |

## Tools

| tool | used for |
|---|---|
| xschem 3.4 | schematic and symbol (`xschem/`), and the netlist that sign-off reads |
| Magic 8.3 | layout, drawn by `layout/miller_opamp.tcl` with the kit's device generators |
| ngspice 45 | every bench under `benches/`, the device sweeps under `char/` and the tool's proof |
| tclsh 8.6, tcllib | the sizing tool `bin/dewmoc` and its tcltest suite |
| python3 | reads the TOML specification for the tool (tomllib) |
| signoff | the project's sign-off: DRC, LVS, extraction and every row of the specification at every corner on the extracted netlist |

`signoff` is a tool the project needs and does not build. `signoff run signoff/miller_opamp.toml` prints a verdict on its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which CI prints at its end.

CACE, which Dewmoc architecture names for the datasheet (section Hand-over views), is not installed by this project yet. Until it is, the plain ngspice decks under `benches/` stand in for it, and the datasheet says which made each figure. OpenVAF, named for a later step, is on the machine's image.

## Layout of the repository

| path | contents |
|---|---|
| `dewmoc/`, `bin/dewmoc` | the sizing tool (Tcl package and command) |
| `char/`, `tables/` | device sweeps and the tables they write |
| `xschem/` | schematic and symbol, written by `bin/dewmoc schematic` from `designs/miller_opamp.sizes` |
| `designs/` | the tool's design file and the sizes file that `bin/dewmoc size` writes from it, and the starting budget of Dewmoc architecture |
| `netlist/` | netlist written by xschem from the schematic that `make netlist` draws under `build/xschem/` (committed copy of `build/netlist/`), and the tool's netlist written by `bin/dewmoc size` |
| `benches/` | ngspice decks that sign-off runs, and `operating_point.sh`, which prints the operating point that the hand calculation uses |
| `layout/` | Magic Tcl script of the layout, which takes its devices from `designs/miller_opamp.sizes` |
| `signoff/` | configuration, the locked specification and the pending list |
| `tests/` | `run`, test cases (`cases/`), the tool's tcltest suite (`tool/`, run by `tclsh tests/tool/all.tcl`), planted faults (`faults/`), and the benchmark `benchmark/nine_corners.tcl`, run by hand |
| `crossings/` | crossing runs outside CI, `crossings/run [JOBS]`, which writes `doc/crossings.rst` from the tables of `signoff sim` and exits with its status |
| `doc/` | documents only: the datasheet `doc/miller_opamp.rst`, design notes, the note on the sizing tool, the hand calculation, the design review and the pages the tool writes (reports, transistor proof, corner table, crossings) |

`signoff/miller_opamp.limits.toml` is a copy of the locked specification, made by `make lock`, and is never edited.
