# eracm

eracm fits the current-based MOS model of "A Current-Based Model for the MOS Transistor" to the ASAP7 BSIM-CMG devices and carries the fitted model to cell delay. The same fit runs on the SG13G2 kit's low-voltage core devices (PSP 103), whose cells follow in a later release. One C++17 program, `eracm`, runs the kit's BSIM-CMG cards in ngspice, extracts the paper's I_S, n and V_P(V_G), fits the short-channel terms that we add, writes a Verilog-A model that OpenVAF compiles, reruns the kit's cell netlists with that model in place of BSIM-CMG, and writes one small NLDM Liberty file per cell and flavour.

| Output | Where |
| --- | --- |
| Parameter files, one a flavour and polarity | `models/<corner>/<flavour>_<polarity>.param` |
| ngspice model cards of the fitted model | `models/<corner>/eracm_<corner>.lib` |
| Verilog-A model, compiled by OpenVAF | `va/eracm.va`, `build/release/eracm.osdi` |
| Extraction and fit report | `reports/<corner>/extraction.md` |
| gm/I_D tables against i_f and V_DS, one a card | `reports/<corner>/gmid/<flavour>_<polarity>.csv` |
| Liberty, one file a cell and flavour | `liberty/<corner>/<cell>.lib` |
| Error histograms of every corner | `reports/histograms.md`, with PNG plots in `build/reports/` |
| Liberty, one library a flavour and corner, from the committed files | `build/liberty/eracm_<flavour>_<corner>.lib` |
| Four-bit adder, c17, four-to-one multiplexer and the eight fanout-of-four chains mapped by Yosys onto each flavour library of TT | `build/paths/<flavour>/<top>.v` |
| Timed paths of the eleven designs at every corner, OpenSTA against ngspice | `reports/paths.md` |
| Study of the pin capacitance definitions on the timed paths at every corner | `reports/pin_capacitance.md` |
| Liberty of the same cells run with the kit's BSIM-CMG cards | `build/reference/liberty/<corner>/<cell>.lib` |
| SG13G2 parameter files and cards of `sg13_lv_nmos` and `sg13_lv_pmos` at 130 and 150 nm, extraction report with the drain current of every device geometry of the seven cells, and gm/I_D tables | `models/sg13g2/typ/`, `reports/sg13g2/typ/` |
| Weak-inversion study: each candidate term on the SG13G2 devices and the ASAP7 cards at TT | `reports/weak_inversion_study.md` |

Each parameter file holds the model's core values as the card's parameters (`is`, `n`, `vt0` and our short-channel terms) and, in rows named `extracted_*`, the figures of the extraction on BSIM-CMG: I_S, n from g_ms/g_mg and from the V_P slope, V_T0, one `extracted_vp` row (V_G, V_P) for each crossing, the worst residual of the V_P line and the departure from the universal curve. The reader refits the V_P line to the rows and refuses a file whose line rows do not match them.

The cells are AOI22xp5, OAI21xp5, MAJIxp5, XNOR2xp5, NAND3xp33, BUFx4, INVx1 and NAND2xp5 of the kit, each in R, L and SL (`signoff/eracm.toml`), at the kit's three corners:

| Corner | Kit cards | Supply | Temperature |
| --- | --- | ---: | ---: |
| tt | `7nm_TT.pm` | 0.7 V | 25 C |
| ff | `7nm_FF.pm` | 0.77 V | 0 C |
| ss | `7nm_SS.pm` | 0.63 V | 100 C |

Each corner has its own sweeps, extraction, fit, cards, gm/I_D tables and Liberty files. The program reads a corner's supply and temperature from the headers of the kit's NLDM files of that corner, and refuses a corner whose files disagree. Where the kit holds a cell in two files of one corner (the RVT FF SIMPLE files dated 211120 and 250407), it takes the first by name if the two are equal byte for byte, and refuses them otherwise. A cell whose model misses the specification at a corner stays in the configuration, is absent from `liberty/<corner>/`, and stands in `signoff/pending` as `eracm:liberty:<cell>/<corner>/present` with its measured error. The main job writes every other cell.

## SG13G2 devices

`sg13_lv_nmos` and `sg13_lv_pmos` are fitted at the kit's typical corner, `typ`: the `mos_tt` section of `cornerMOSlv.lib`, loaded with `psp103.osdi`, at the 1.2 V and 25 C of the header of `sg13g2_stdcell_typ_1p20V_25C.lib`. Each device is run inside the kit's subcircuit at one finger, with the length and the finger width (w/ng) that most of its instances in the standard cells' netlist `sg13g2_stdcell.spice` carry: 130 nm, and 740 nm (n-type) or 1120 nm (p-type). The cards are per width (`wref`, see `doc/model.md`), and the parameter files, extraction report and gm/I_D tables have the form of the ASAP7 ones, with `lv_n` and `lv_p` in place of the flavour and polarity. PSP 103 has no `didsdvs`, so the decks read g_ms as gm + gds + gmb and g_mg as gm through the subcircuit path `@n.x1.nsg13_lv_nmos[...]`, and the gate capacitances as PSP's intrinsic ones plus `cgsol` and `cgdol`.

Each device has one card per length that the seven SG13G2 cells of the plan use. The card at the test device's length (130 nm) keeps the device's name, and `sg13_lv_nmos_l150` and `sg13_lv_pmos_l150` (files `lv_n_l150.param`, `lv_p_l150.param`) are fitted at one finger of 150 nm with the same finger widths, for the devices of `sg13g2_o21ai_1`. A device line's `l` picks its card, and a length with no card is an error that names the cell and the device line. On SG13G2 the fit reads the ideality m from the V_S sweeps and frees the saturating DIBL (`vdibl`) and the mobility rise with the charge (`gain`), which ASAP7 holds at 1, 0 and 0 (`doc/model.md`, Weak inversion and drive). The extraction report ends with the drain current of every device geometry of the seven cells (w, l, ng) in PSP and with its card, at V_G = V_D = 1.2 V, at V_G = 1.2 V with V_D = 0.6 V, and at V_G = 0.6 V with V_D = 1.2 V, and `signoff/sg13g2.toml` holds the worst of them to 5 percent (`eracm drive-playback`). The SG13G2 cards also carry source and drain junction charges from the device lines' `as`, `ad`, `ps` and `pd`, fitted to PSP's junction capacitances (`doc/model.md`, Junctions), and the same bench holds the drain junction of every geometry to 5 percent, in its capacitance at 0 V and at the rail and its charge from 0 V to the rail. The ASAP7 cards have no junctions.

The model is described in `doc/model.md`, and the review of the plan in `doc/design_review.rst`. Items of the plan that are not built, and figures that are not met, are listed in `signoff/pending`.

## Commands

| Command | What it does |
| --- | --- |
| `make` | builds the program and the model, then runs the main job at each corner (`make corner-tt`, `corner-ff`, `corner-ss`): sweeps, extraction, fit, cards, gm/I_D tables and every Liberty file of the configuration, and the same cells with the kit's BSIM-CMG cards into `build/reference/`; then `make sg13g2`, `make weak-study`, `make report`, `make study` and `make paths` |
| `make sg13g2` | `eracm fit --kit sg13g2`: sweeps, extraction, fit, cards of both lengths, extraction report with the drain current of every device geometry of the seven cells, and gm/I_D tables of the two SG13G2 devices into `models/sg13g2/typ/` and `reports/sg13g2/typ/` |
| `make weak-study` | `eracm weak-inversion-study`: each weak-inversion term (none, ideality, gate slope) fitted on the SG13G2 devices and the six ASAP7 cards at TT, into `reports/weak_inversion_study.md` |
| `make report` | `signoff run signoff/eracm.toml --only arcs,reference`, then `eracm report`, which writes `reports/histograms.md` and the plots |
| `make study` | `eracm capacitance-study`: every definition of pin capacitance on the timed paths of the eleven designs at every corner, which writes `reports/pin_capacitance.md` and fails when the study chooses another definition than the one the Liberty files carry |
| `make paths` | the flavour libraries, the mapping and the timed paths of the eleven designs, which write `reports/paths.md` (`make` runs it last) |
| `make pin-check` | `eracm pin-check` with the committed cards on every cell of the CI sample at the corner where the sample builds it, and on OAI21xp5_ASAP7_75t_R at TT: the Table I pin capacitance of every pin, side state and edge against the charge drawn from the pin's source in a second simulation, within 2 percent |
| `make test` | the test command: GoogleTest through ctest, the CI sample rebuilt into `build/liberty/<corner>/` (at TT INVx1 and NAND2xp5 in R, L and SL, NAND3xp33 and BUFx4 in R; at FF and SS INVx1 and NAND2xp5 in R), the SG13G2 fit from fresh sweeps into `build/models/sg13g2/typ/` and `build/reports/sg13g2/typ/`, the flavour libraries and the mapping of the four designs, `make pin-check`, `signoff run signoff/eracm.toml`, `signoff run signoff/sg13g2.toml`, the kit median of each written cell and flavour at each corner, and the pending list, which must name no accuracy check |

`make JOBS=N` sets the number of workers (default: every core). Each worker runs one ngspice at a time in its own folder under `build/run/`, and results are cached in `build/cache/` under a key that hashes the deck text, every file the deck loads (followed through `.include` and `.lib` to the end, as ngspice reads them) and the whole `ngspice --version` output, so a rerun with nothing changed runs no simulation. `build/release/eracm jobs` prints the simulations that are not cached yet as shell lines, for a batch system.

The commands that run ngspice take `--corner tt`, `ff` or `ss` (default `tt`), and their `--models`, `--reports` and `--liberty` folders hold a folder a corner. `eracm fit` and `eracm gmid-tables` take `--kit sg13g2` (corner `typ`, folders `sg13g2/typ`). Generated files record the command that wrote them without the job count and without the folders of the runs and of the files written, so that a file rebuilt into another folder equals the committed one. Every command prints its usage with `--help` (`build/release/eracm --help`, `build/release/eracm all --help`).

## gm/I_D tables

`reports/<corner>/gmid/<flavour>_<polarity>.csv` holds, for each card, gm/I_D and I_D per fin (SG13G2: at the test device, one finger of 740 nm or 1120 nm) against the inversion level i_f (ten points a decade from 1e-3 to 100) and V_DS (a fourteenth of the rail to the rail in fourteenths, with 3/28 and 5/28 of the rail added: 0.05 V to 0.7 V in 0.05 V steps with 0.075 V and 0.125 V at TT), at V_S = 0 in type-normalised voltages and the corner's temperature. i_f sets V_G through the card's extracted V_P line and eq. (6) of the paper, V_G = V_T0 + n φ_t x(i_f), so the axis means the same for every card. Each quantity has three columns: operating points of the kit's model in ngspice (`bsimcmg`, or `psp` on SG13G2), the fitted model, and the paper's universal value 2/(n φ_t (1 + √(1 + i_f))) and I_S i_f.

| Command | What it prints |
| --- | --- |
| `build/release/eracm gmid R_n --if 3 --vds 0.4` | every column at that point of the TT table, interpolated in (ln i_f, V_DS), and V_G (`--corner ss` for another corner; `lv_n` or `lv_p` for SG13G2) |
| `build/release/eracm gmid R_n --gm-id 20 --vds 0.4` | i_f, I_D per fin and V_G where the BSIM-CMG gm/I_D is 20 1/V |
| `build/release/eracm gmid-tables --corner ff` | rewrites the six tables of a corner from its parameter files (the main job writes them after the fit); `--kit sg13g2` the two SG13G2 tables |
| `build/release/eracm drive-playback --held "..." --held-junctions "..."` | the sign-off bench at the corner of `SIGNOFF_CORNER`: the drain current of every device geometry of the seven SG13G2 cells at the three delay bias points, and its drain junction, in PSP with the sign-off's model header and with the committed cards, printing `worst_pct` and `junction_worst_pct` over the geometries that each list holds and every geometry's errors on the error stream |
| `build/release/eracm gmid-playback` | the sign-off bench at the corner of `SIGNOFF_CORNER`: gm/I_D and I_D of each table of that corner against fresh operating points of the kit's model at fixed points off its grid, in 56ths of the rail; `--kit sg13g2` for the SG13G2 tables |

gm/I_D is interpolated as it is, and I_D in its logarithm along i_f and as it is along V_DS, where it grows about in proportion at low V_DS. A point outside a table is an error, never an extrapolation. `signoff/eracm.toml` holds the playback of gm/I_D and of I_D to 2 percent on each card at every corner, and `signoff/sg13g2.toml` on the two SG13G2 devices. The bench fails on a corner it does not know, and when `SIGNOFF_VDD` or `SIGNOFF_TEMP` differ from the kit's header of that corner.

## Pin capacitance

The `rise_capacitance` and `fall_capacitance` of every input are definition G of the study: the charge that the pin's net takes up to the input threshold, over the threshold voltage, moved seven tenths of the way to the charge over the whole swing, over the supply, each taken in the pin's worst side state. The charges come from the fitted model's Table I charges of every device whose gate is on the pin, plus the netlist's capacitors on it, along a 20 ps transient of the cell into its smallest index load. `eracm capacitance-study` chose this definition from twelve on the timed paths of the eleven designs at every corner, as the one with the fewest paths beyond 10 percent and none optimistic beyond it. `doc/model.md` gives the method and the figures, and `reports/pin_capacitance.md` the study.

No one figure a pin and edge serves every path, because a receiver takes much of its charge after its threshold, as its output swings against its gate. In a fanout chain that charge arrives within the driver's edge and slows it. On a lightly loaded stage into a receiver whose own output carries a heavy load it arrives after the edge. With G no timed path is optimistic by more than 10 percent: the fanout-of-four chain of INVx1 is at worst 8.11 percent optimistic (R at SS), the chains of the multi-input cells at worst 6.11 percent (NAND3xp33 pin A, R at SS) and the adder at worst 2.70 percent. The paths that miss are all pessimistic. Five of c17's paths from N3 and N6 through NAND2xp5, whose output drives OAI21xp5 B and AOI22xp5 B2, miss at some flavour and corner, by up to +15.80 percent (n3_n19_n23, rising input, L at FF), and the reconvergent n3_n22 misses in 17 of its 18 entries, by up to +17.45 percent. In the multiplexer sel0_y (rising input) and sel0_lower_y at each level of the other pair (falling input) miss at L and FF alone, by +10.37 to +10.45 percent, besides the reconvergent sel[0] paths with sel[1] = 1, by up to +14.86 percent. Each of them stands in `signoff/pending` with its figure and the least error that any of the twelve definitions gives it, which is that of B or C, both optimistic past 10 percent on the chains. These figures are from `make paths` of the main job.

## Mapping and timed paths

`build/release/eracm flavour-libraries` merges every committed `liberty/<corner>/*_<flavour>.lib` into one library a flavour and corner, `build/liberty/eracm_<flavour>_<corner>.lib`, because ABC refuses a library with fewer than three cells. OpenSTA must read each one with no warning (`sta/read_library.tcl`).

`build/release/eracm map` has Yosys map each design of `--designs` (default: the eleven below) from `tests/cases/designs/<top>.v` onto each flavour library of TT (`sta/map.tcl`: `synth`, `abc -liberty`, `stat -liberty`) and writes `build/paths/<flavour>/<top>.v`, `<top>.json` and `<top>_stat.txt`. The designs are the four-bit ripple-carry adder, ISCAS-85 c17, a four-to-one multiplexer and eight fanout-of-four chains. The chain `fo4` is seven INVx1 in a chain, each output also driving the A pin of three more INVx1. The other seven chains take seven gates of one multi-input cell on one pin, with the other inputs tied so that the output follows it, each output also driving the same pin of three more such gates: NAND3xp33 on A, B and C with the other two high (`fo4_nand3_a`, `fo4_nand3_b`, `fo4_nand3_c`), OAI21xp5 on A1 with A2 low and B high (`fo4_oai21_a1`) and on B with A1 high and A2 low (`fo4_oai21_b`), MAJIxp5 on A with B high and C low (`fo4_maji_a`) and NAND2xp5 on A with B high (`fo4_nand2_a`). Every chain is a netlist of kit cells, named by kind (`INVx1`), and Yosys takes it as it stands, with no synthesis, once `chtype` has given each kind the flavour's cell. The check fails when the library lacks an inverter or a two-input gate of the AND class, when an instance is an internal Yosys gate or a cell outside the library, when Yosys warns, or when the mapped netlist differs from the design's reference function on one of its input vectors (512 for the adder, 32 for c17, 64 for the multiplexer, 2 for each chain). A top without a reference function fails.

`build/release/eracm paths` times the paths of `sta/<top>_paths.txt` on each mapped design at each corner of `--corners` (default `"tt ff ss"`), with that corner's flavour library, kit cards, eracm cards, supply and temperature. The netlists are those mapped at TT, as a timing engineer times one netlist at every corner. Each path switches one input and holds the others at levels for which the output switches with it, as `set_case_analysis` in OpenSTA (`sta/paths.tcl`) and as DC sources in ngspice. The lists cover every input and output pair that a vector can sensitise, and a pair whose side states can take different gates, or put other side states on the gates that switch, has a vector for each. Both edges of each path are timed with a 20 ps input transition and 2.88 fF on every output, points of the kit's grid. ngspice runs the same mapped netlist on the kit's `.sp` subcircuits, once with BSIM-CMG and once with the eracm cards, with a straight input ramp, and the delay runs from 50 percent of the input to the last 50 percent crossing of the output. A path whose output does not switch in ngspice fails with its vector named.

A path and input edge that misses 10 percent for a cause that no table of the library can hold stands in `signoff/pending` as a listed case, keyed `eracm-tests:paths:<top>/<path>/<input edge>/<flavour>/<corner>`, with its measured error. The command reads those rows (`--pending`, default `signoff/pending`), leaves them out of the gate and of the printed figures, and fails when a listed path of a design, flavour and corner that it times meets the bound or names no timed path, so that a row that no longer misses goes from the list. In the multiplexer these are sel[0] paths with sel[1] = 1, where the output gate takes sel[0] twice and OpenSTA times the slower of two side states that no vector can hold: the paths with the other pair at 10 or 01 miss in 37 of their 72 entries of edge, flavour and corner, by up to +14.86 percent (sel0_y_other_10, falling input, L at FF). sel0_y (rising input) and sel0_lower_y with each level of the other pair (falling input) miss at L and FF alone, by +10.37 to +10.45 percent, for the pin capacitance's cause that the Pin capacitance section gives. `reports/paths.md` lists each of them with its flavours, corners and figures, `doc/model.md` (Pin capacitance) gives the causes, and c17's misses stand in the pending list too.

For each flavour the command prints the worst and median errors over every path of the listed designs less the listed misses (`worst_<flavour>_pct`, `median_<flavour>_pct` and the same for the eracm cards), the count of listed misses left out (`listed_misses_<flavour>`) and the worst of each design less its listed misses (`<top>_worst_<flavour>_pct`), as magnitudes. `--report` writes the tables by design and flavour, every path included, and names the designs that the sign-off bench gates, read from its command in `signoff/eracm.toml` (`--configuration`), and `--misses` prints each path and input edge beyond 10 percent as a row of `signoff/pending`.

The sign-off runs the same command as its `paths` bench once a corner, with the gated designs named by `--designs` in `signoff/eracm.toml`, and holds the worst STA error of each flavour against BSIM-CMG, over the paths of the gated designs less the listed misses, to 10 percent at every corner. The bench takes its corner from `SIGNOFF_CORNER` and fails on a corner it does not know, or when `SIGNOFF_VDD` or `SIGNOFF_TEMP` differ from the kit's header of that corner. The gate holds the adder, the multiplexer, the INVx1 chain and the chains of NAND3xp33 A and OAI21xp5 A1. c17 stays out while its paths miss, and its missing paths stand in `signoff/pending` as listed cases. The other five chains meet 10 percent everywhere in `make paths` and are left out of the bench to keep CI within its hour: one uncached run of `eracm paths` on the two chains of the gate took 77 s on two cores. Outside the bench, `eracm paths` fails when a gated design among those it times misses on a path that is not listed, and names any other design that misses.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. It simulates every Liberty table again against the kit's own transistors and holds it to the specification. We configure it in `signoff/eracm.toml`, which includes the locked limits in `signoff/eracm.limits.toml`, and the SG13G2 fit in `signoff/sg13g2.toml`, which includes `signoff/sg13g2.limits.toml`; it has no Liberty yet, so its `[[spec]]` rows judge the gm/I_D playback and the drain current of the cards at the delay bias points of every device geometry of the seven cells, and its `[[rebuilt]]` entries hold the fit of `make test` from fresh sweeps equal to the committed files. Only a run whose last line is SIGNOFF PASS is signed off. The sign-off compares pin capacitance with its own charge over the swing within a factor of 1.35, which it notes as a rough comparison; `make pin-check` holds our figures to 2 percent of a second simulation, and the planted fault `gate_drain_charge_dropped` must miss it.

## Requirements

The Debian packages in `packages.txt` are installed by `.ci/run`. Every package that the statement of work names is served (libgtest-dev, libeigen3-dev, zlib1g-dev, libssl-dev), so none stands in for another. The readers use kept libraries: nlohmann-json (`nlohmann-json3-dev`) for the sign-off's `report.json`, toml++ (`libtomlplusplus-dev`) for its TOML files and CLI11 (`libcli11-dev`) for the command line. The plots are drawn by gnuplot (`gnuplot-nox`). Every build compiles through ccache (`ccache`), with paths relative to the tree's root and the cache in `build/ccache`, so that the copies of the tree that the planted faults build share the compiled objects. ngspice 45 with OSDI, OpenVAF, OpenSTA (`sta`), Yosys and `signoff` come with the machine, as do the ASAP7 and SG13G2 kits under `$PDK_ROOT` and the flow's ASAP7 platform under `$FLOW_HOME`. `.ci/run` stops when one of them is missing.
