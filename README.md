# goagelib

goagelib writes end-of-life Liberty for the sequential cells of the IHP SG13G2 standard-cell library. It finds how often each transistor sits under bias temperature instability stress, shifts each threshold by the stress-probability law of "The Impact of Aging on the Radiation Robustness of Combinational Cells" (section III), and characterizes the fresh and the aged cell with the same ngspice benches. You get one Liberty file per cell and corner, which OpenSTA and Yosys read in place of a flat guard band.

## Quick start

Install the package and build the netlists and merged libraries of the default corners:

```
export PDK=ihp-sg13g2
python3 -m pip install -e . && make
```

Every command refuses a kit other than ihp-sg13g2, whether `PDK` in the environment or the specification names it, so set `PDK` to ihp-sg13g2 or unset it. The commands find the project's own files from the package, so you can run them from any folder. What they build goes into the checkout's `build/` folder.

Without network access, skip the install. `pip install -e .` fetches setuptools for its build environment, and on this machine no install command works without a download. From the checkout's root, `python3 -m goagelib` runs the package in place, and elsewhere `PYTHONPATH=/path/to/checkout python3 -m goagelib` does, as long as the imports below are installed. The Makefile calls the package that way.

Run the tests:

```
python3 -m pytest -m "not miss"
```

Tests marked `miss` are failing cases that stay in the suite. Each one has a `miss:` row in `signoff/pending` that says what it shows, and CI runs them apart from the others.

## What you need

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, lark, jinja2, matplotlib, klayout and pytest | the package and its tests |
| Magic and netgen | the extraction of the kit power reason |
| ngspice 45 with `libngspice.so` | every simulation, through `ctypes` |
| the ihp-sg13g2 kit under `$PDK_ROOT` | netlists, models, `.spiceinit`, header values and index vectors |
| Yosys and OpenSTA (`yosys`, `sta`) | the mapping, timed-path and beside-the-kit checks, and the recipes in `sta/` |
| `signoff` | the project's sign-off |
| GNU make and patch | the build and the planted faults |

`signoff run signoff/goagelib.toml` is the project's sign-off. Only its last line, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and no release is cut while that list holds a row.

## How a library is made

| stage | command | output |
|---|---|---|
| stress analysis | `goagelib stress CELL` | stress probability and shift of each transistor, in `build/stress/PROFILE/CELL.json` |
| netlists | `goagelib netlists` (`make netlists`) | `build/netlist/CORNER/CELL.sp` for five cells at six corners |
| characterization | `goagelib characterize --cells CELL --corners CORNER` (`make characterize`) | `lib/CORNER/CELL.lib` |
| grids | `goagelib refine --cell CELL --corners CORNER...` | index values for `cells/CELL.toml` |
| merge | `goagelib merge -o OUT IN...` (`make libraries`) | `build/lib/CORNER.lib` |
| own checks | `goagelib verify ...` (`make verify`) | PASS or FAIL for each item |
| sample | `goagelib sample` (`make sample`) | `build/sample/`, with its run count and time |
| report | `goagelib report` (`make report`) | `build/report/`, with the histograms of D and the summary `doc/degradation.rst` |

At a fresh corner the netlist is the kit's subcircuit unchanged. At an end-of-life corner each transistor's gate gets a series source `VAGE_<device>` that raises its threshold magnitude by its shift. The characterizer and the sign-off simulate the same files.

Each per-cell file in `lib/` is a whole library with its header, so you can read it alone. It is generated and stays under 50 KB, and `goagelib merge` refuses a one-cell file over that budget. Its header comment names the command that writes just that cell at that corner, so a run that changes no table leaves no diff. The command names a profile outside `profiles/` by its whole path, so that it runs from any folder.

### Header and limits

A library is read beside the kit's, so it carries the kit's header and limits as the kit writes them. Only the values that belong to the file or the corner differ.

| part | written |
|---|---|
| every header attribute and group of the kit's library of the corner, the `default_*` values, units, thresholds, wire loads and templates among them | as the kit writes it |
| the kit's `comment`, `date` and `revision` | left out, since they stamp the kit's own file |
| `nom_temperature`, `nom_voltage`, `operating_conditions` and `default_operating_conditions` | from the corner in the specification |
| `nom_process` and the `process` of `operating_conditions` | the kit's value 1, which all six kit libraries carry, since the corner's name tells the process |
| `voltage_map` of VDD and VSS | added, for the `pg_pin` groups |
| `cell_footprint` of the cell, `max_transition`, `min_capacitance`, `max_capacitance` and `nextstate_type` of each pin | as the kit's cell writes them |

The 150 C corners take the header of the kit's `slow_1p08V_125C` library, and still state 150 wherever they state a temperature. `tests/test_kit_header.py` compares every committed file with the kit's header and cell, and checks that no table stops short of a pin's `max_transition` or `max_capacitance`.

A command that refuses an input prints one line `error: ...` that names the input, and exits with status 2. `goagelib COMMAND --help` describes each command, lists the corners and cells it takes, and gives its defaults.

## Mission profiles

A mission profile gives the probability that each input pin, and the stored state `IQ`, is high over the part's life. `profiles/default.toml` sets every one to 0.5, and `profiles/reset_rarely.toml` holds RESET_B high for 99.9% of life. You name a profile with `--profile`, as a path or by its name in `profiles/`.

| command | what the profile does |
|---|---|
| `goagelib stress CELL --profile NAME` | writes `build/stress/NAME/CELL.json`, beside the results of other profiles |
| `goagelib netlists --profile NAME` | writes the aged netlists from those shifts, and their banner names the profile and the SHA-256 of the shift table |
| `goagelib characterize --profile NAME` | refuses an aged netlist written under another profile, or one whose aging sources don't match the profile's stress result |

All corners share one set of aged netlists, so after `netlists` under a new profile every aged corner follows it.

The header comment of a library at an aged corner names the profile, the probability that each input pin and `IQ` is high, and the SHA-256 of the cell's shift table, the digest that the aged netlist's banner carries too. Two profiles therefore give libraries that differ in their comments even where they share a name. A library at a fresh corner names no profile, since its netlist is the kit's.

```
   Mission profile reset_rarely, probability high: CLK 0.5, D 0.5, RESET_B 0.999, IQ 0.5
   Shift table sha256: ...
```

## Runs and the cache

`characterize`, `refine` and `sample` run one ngspice simulation in each worker process, and `-j` sets the number of workers. It defaults to the core count. The characterization that wrote this version's files of `sg13g2_dfrbp_2` took 79 s at `typ_1p20V_25C` and 368 s at `typ_1p20V_25C_eol` on 7 workers, with the runs of a stopped run on one worker in the cache at `typ_1p20V_25C`. That of `sg13g2_dlhrq_1`, which refines its arcs, took 271 s and 283 s on 8 workers from an empty cache, into another folder, and wrote files equal to the committed ones. The `goagelib refine` of the latch at `typ_1p20V_25C` that gave its constraint index values took 33 min 7 s on 7 workers from an empty cache. It added no value in its fifth round, and no axis of the latch's constraint tables reached more than 14 values.

| `make sample`, from an empty cache | runs | time points | steps taken | time on 2 workers |
|---|---|---|---|---|
| commit be5b960, the same, in its `.ci/run` under `taskset -c 0,1` | 2,548 | 0.956 million | 1.491 million | 927 s |
| commit 5087f48, switched start, steps under a 20 ps cap, in its `.ci/run` under `taskset -c 0,1` | 2,548 | 0.956 million | 1.491 million | 810 s |
| commit 828d267, the same under a 10 ps cap | 2,540 | 2.039 million | 2.446 million | 1,265 s |
| commit adfd838, forced start, `make sample` in a clone under `taskset -c 0,1` | 2,547 | not counted | not counted | 1,424 s |
| commit adfd838, the same again with a counter around each transient | 2,547 | 2.253 million | not counted | 1,228 s |

Other simulations ran on the machine's other cores during all of these runs but that of commit 5087f48, so their times compare only roughly. The whole `.ci/run` of commit 5087f48 took 36 min 28 s from a clean clone under `taskset -c 0,1`, and that of commit be5b960 45 min 41 s, with a second `.ci/run` on the other six cores for its first 18 minutes. Both lie within the 60 minutes that CI may take on 2 cores. Most of the growth is the test of the doubled energies, whose 1,133 runs on the kit grid no cache holds when the tests start.

Every run is stored in a cache, keyed by the deck with its netlists, the point, the corner, the measurement and the simulator and kit files. The cache lives in the checkout's `build/cache/`. Set `GOAGELIB_CACHE` to a folder to keep it elsewhere, for example to share it between clones, and move the folder there to keep the runs you have. A later run takes every stored point from the cache. Once the committed files of commit 44712ab were written, `goagelib characterize --cells sg13g2_dfrbp_2 --corners typ_1p20V_25C` ran again in 3.4 s with no simulation and wrote the same file.

A cache entry that can't be read, or lacks a measurement, is simulated again. A warning names its file, and the new result replaces it. Entries are written under a temporary name and renamed, so a stopped run can't leave half an entry.

Ctrl-C or SIGTERM stops a characterization within seconds. Its workers end, no library is written, and one line says how many runs are kept in the cache. The same command then goes on from them. The exit status is 130 after SIGINT and 143 after SIGTERM, as a shell reports a command that the signal ended.

Each worker simulates in its own folder `build/runs/worker-PID/`, which it removes when it ends cleanly. When a stop ends the workers, the command removes each of their folders that holds nothing but the `.spiceinit` it was given. A folder that holds anything else, and the folder of a worker that was killed on its own or whose command was killed, stays for you to inspect.

When a non-interactive shell starts the command in the background with `&`, the command inherits an ignored SIGINT and Python keeps it ignored. Stop such a run with SIGTERM, which takes the same path as Ctrl-C.

## Cells

| cell | kind | written at | left out and listed in `signoff/pending` |
|---|---|---|---|
| sg13g2_dfrbp_2 | flip-flop, rising edge, clear | typ_1p20V_25C, typ_1p20V_25C_eol | constraint tables that miss at unseen points |
| sg13g2_dlhrq_1 | latch, transparent high, clear | typ_1p20V_25C, typ_1p20V_25C_eol | the release of RESET_B through the open latch, which the kit does not time either, and constraint tables that miss at unseen points |
| sg13g2_sdfbbp_1, sg13g2_dllrq_1, sg13g2_slgcp_1 | | not yet | the whole cell |

## What a library holds

| group | Liberty | how it is measured |
|---|---|---|
| clock to output | `rising_edge` timing on Q and Q_N (GATE to Q of the latch), cell_rise, cell_fall and both transitions | one edge of CLK or GATE from a switched start, every output loaded alike |
| latch data to output | `combinational`, `positive_unate` | one edge of D while the latch is open |
| asynchronous clear and preset | `clear` on Q and `preset` on Q_N, each one group over both clock phases | one edge of RESET_B from a switched start with CLK low and one with CLK high, each table taking the larger value |
| output internal power | `internal_power` on each output with `related_pin`, rise_power and fall_power by input slew and output load, and on the latch's Q from RESET_B one group for each GATE level with a `when` | the same runs as the timing arcs, the mean over the states of the group |
| hidden power | `internal_power` on CLK, GATE, D and RESET_B with a `when`, rise_power and fall_power by input slew | one edge of the pin from each state that its `when` allows, no output switching |
| constraints | setup and hold of D, recovery and removal of RESET_B, pulse widths of CLK or GATE and of RESET_B | a bracketed secant to 1 ps with 1 fF on every output, on the output's push-out past 10% for the flip-flop and on the value held after closing for the latch |
| pin capacitance | `capacitance`, `rise_capacitance`, `fall_capacitance` | charge over swing in a state where no output moves |
| leakage | `leakage_power` with `when` for every state, and `cell_leakage_power` | operating point, with a `.nodeset` that picks the side of each storage loop |

Every timing group carries the keys of one timing group of the kit's cell (related pin, type, sense, `when` and `sdf_cond`), and the writer refuses a group under any other key, or two under one. Where goagelib measures more states than one kit group covers, as the two clock phases of the clear arc, the group takes the strictest of them, the larger delay and the larger transition at each point. The kit's timing groups carry no `when` on these cells, so neither do goagelib's. The next section shows why the keys matter.

Thresholds, units and index vectors come from the kit's shipped library of the matching corner. Every run but leakage reaches its start state by switching the cell's inputs, as the next section describes. Leakage is a DC operating point, the state that the inputs hold after any history has died out. Its `.nodeset` lines only choose which of the two stable solutions of each storage loop Newton's method lands in, and the bench refuses a solution whose storage nodes sit away from their levels.

Energy is taken from the supply over a window that starts with the swept edge and ends once every output has settled and at least 1 ns has passed since the input ramp ended. The window's energy less the end state's leakage over the window, less the charge that each rising output's load drew times VDD, is the internal energy. That charge is C VDD squared once the output has settled. Values are in pJ, the capacitance unit times the voltage unit squared. A capture of `sg13g2_dfrbp_2` switches Q and Q_N in one event, so each of their tables holds half of it, and OpenSTA counts the event once. A hidden-power table is the mean over the states that its `when` allows. The groups on CLK cover D equal to Q, reset, and CLK falling with D unlike Q, which switches the master while Q holds. An output power table is likewise the mean over the states of its group. An arc's power is one group without a `when` over all of the arc's states, unless the arc's description lists `power_when`, which gives each state to the one `when` that holds before its edge. The clear of `sg13g2_dlhrq_1` lists `!GATE` and `GATE`, since the open latch does not flip its storage loop as the closed one does.

### Constraints of a latch

A latch captures as its enable closes, GATE falling for `sg13g2_dlhrq_1`, and its output follows D while GATE is high. A trial can't be judged by the output's move after GATE, so each trial is judged by the value that Q holds once GATE has closed. The run goes on past its last ramp for the reference delay with its 10% push-out and three of the reference output's transitions, so that the held value has settled whatever the load. In the reference run the constrained edge's ramp ends 2 ns before GATE's ramp starts.

| table | state before the measured edges | history | a trial passes when |
|---|---|---|---|
| `setup_falling` of D | GATE high, Q equal to D | `0.5ns` for D rising, `2ns` for D falling | Q ends at the new level of D and reached it within 10% more delay, timed from D's edge, than in the reference run |
| `hold_falling` of D | GATE high, Q equal to D | `reopened` | Q moves no more than 10% of VDD after GATE's 50% time |
| `recovery_falling` of RESET_B | GATE and D high, RESET_B low | `reopened` | as for setup, with the release of RESET_B as the moving edge |
| `removal_falling` of RESET_B | GATE and D high, RESET_B low | `10ns` | as for hold |
| `min_pulse_width` of GATE, a high pulse | GATE and Q low, D high | `0.5ns` | Q ends high |
| `min_pulse_width` of RESET_B, a low pulse | GATE low, D and Q high | `10ns` | Q ends low |

The window of a latch can lie on either side of its closing edge. The kit's own `sg13g2_dlhrq_1` at `slow_1p08V_125C`, with D at 2.5074 ns and GATE at 0.0186 ns, has a hold of -0.531 ns and a setup of 0.550 ns. A search may therefore place the constrained edge anywhere from the slower input's whole ramp and 1 ns more before GATE's 50% time to as far after it, and it returns a negative value where the limit lies before the closing edge. A search that finds no passing or no failing trial in that span stops the characterization and names the table and its point.

The margin of a setup, hold, recovery or removal trial is a logarithm, so that it stays within a few units on both sides of the limit. A hold or removal takes the logarithm of Q's largest move after closing over 10% of VDD. Near the limit the latch resolves slowly and that move grows about exponentially with the offset, so its logarithm is nearly straight and the secant closes the bracket in few runs. A setup or recovery takes the logarithm of its push-out, or of how far Q fell short of the new level. A pulse no wider than its own ramp can't be drawn, so a pulse table takes the ramp itself wherever a pulse just wider than it already passes.

The characterization that wrote this version's files gave the figures below. The share before the closing edge counts the negative entries of each table at `typ_1p20V_25C`, over all its points and at the kit's 16 points, beside the kit's own table of that corner. The worst error is that of the unseen-point search nearest its bound at each corner, given with that bound.

| table | negative, all points | negative, kit's points | kit's table | worst error at unseen points, fresh | aged |
|---|---|---|---|---|---|
| `setup_falling` rise | 0 of 196 | 0 of 16 | 0 of 16 | +1.5 ps of 5.0 ps | +1.8 ps of 5.5 ps |
| `setup_falling` fall | 83 of 196 | 7 of 16 | 7 of 16 | +0.6 ps of 2.5 ps | +0.6 ps of 2.0 ps |
| `hold_falling` rise | 182 of 182 | 16 of 16 | 15 of 16 | -1.1 ps of 4.5 ps | -1.9 ps of 4.9 ps |
| `hold_falling` fall | 101 of 182 | 9 of 16 | 9 of 16 | +0.7 ps of 2.0 ps | +0.8 ps of 2.0 ps |
| `recovery_falling` rise | 106 of 156 | 11 of 16 | 12 of 16 | +0.5 ps of 2.2 ps | +0.5 ps of 2.0 ps |
| `removal_falling` rise | 39 of 156 | 4 of 16 | 4 of 16 | +0.4 ps of 2.0 ps | +1.2 ps of 2.0 ps |
| `min_pulse_width` of GATE | | | | +4.5 ps of 17.5 ps | +9.2 ps of 17.5 ps |
| `min_pulse_width` of RESET_B | | | | +9.9 ps of 17.6 ps | +15.8 ps of 17.6 ps |

Two signs differ from the kit's. The hold of D rising at D 18.6 ps and GATE 2.5074 ns is +4.6 ps in the kit's table and -5.7 ps in goagelib's. The recovery at RESET_B 1.263 ns and GATE 0.51636 ns is -25.3 ps in the kit's table and +8.3 ps in goagelib's, which takes the reopened history there, with the latch holding 0 in reset before it opened.

`tests/test_latch_clocked_start.py` searches the recovery, the hold of D falling and the setup of D rising again with a bench of its own, after the latch closed on the other value and opened, at points inside the tables' intervals. Its run on this version's files found every table within its bound of 5% or 2 ps at both corners.

| table | D or RESET_B slew, GATE slew | fresh, table and bench | aged, table and bench |
|---|---|---|---|
| `recovery_falling` rise | 1.6 ns, 2.0 ns | -109.72 ps, -109.67 ps | -111.60 ps, -111.62 ps |
| `hold_falling` fall | 1.6 ns, 2.0 ns | +28.84 ps, +28.61 ps | +21.98 ps, +22.12 ps |
| `hold_falling` fall | 0.35 ns, 0.7 ns | +19.61 ps, +18.19 ps | +23.75 ps, +22.46 ps |
| `setup_falling` rise | 18.6 ps, 80 ps | +83.01 ps, +80.66 ps | +91.42 ps, +88.72 ps |

Releasing RESET_B while the latch is open lets D through to Q. Liberty's `clear` group holds only the output's fall, OpenSTA 3.1.0 drops a rise table there without a message, and the kit's cell has no arc for the release, so goagelib writes none. The release through an open latch is therefore not timed, as in the kit, and `recovery_falling` covers the release against the closing edge. `signoff/pending` keeps the arc as `arc:sg13g2_dlhrq_1/*/RESET_B/rise`. `tests/test_sta_edges.py` reads every written library with OpenSTA and fails where a written table has no arc in `report_edges`.

## Use beside the kit's library

A design takes goagelib's cells for its flip-flops and latches and the kit's library for everything else. You time it in OpenSTA with the recipe `sta/beside_kit.tcl` and map it in Yosys with `sta/map.tcl`.

### Timing in OpenSTA

The recipe defines two corners, `fresh` and `aged`, and reads at each the kit's library first and goagelib's second. You time setup at the aged corner and hold at both, since aging moves the clock-to-output delay and the hold time of a flip-flop together, and hold slack can grow or shrink with age.

```
source sta/beside_kit.tcl
goagelib_read_libraries $kit_library build/lib/typ_1p20V_25C.lib build/lib/typ_1p20V_25C_eol.lib
read_verilog design.v
link_design top
goagelib_check_design
read_sdc design.sdc
goagelib_report_checks -digits 4
```

Here `$kit_library` is the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`. `goagelib_report_checks` runs `report_checks` for setup at `aged` and for hold at `fresh` and at `aged`, and passes its arguments on.

The order of the reads matters. OpenSTA 3.1.0 names each cell from the first library read that holds it, and times it at a corner with the last library read there. It matches the timing groups of the two cells by their keys, and times a group that has no match on the first library's table after Warning 1111. Read the other way round, the same design is timed at both corners on the kit's fresh tables of `sg13g2_dfrbp_2`, and nothing but the values shows it.

The recipe therefore stops with an error that names the cell and the group in these cases.

| case | what the recipe prints |
|---|---|
| goagelib writes a group under other keys than the kit's, such as another `when` | goagelib's group has no kit group with its keys |
| goagelib leaves out an arc of the kit's cell | the kit's group is left out of goagelib's cell |
| a signal port of one cell is missing from the other | the port is not in the other cell |
| the design holds a sequential kit cell that goagelib's library lacks | the instance would be timed fresh at end of life |
| both corners get the same goagelib file | the aged read adds no library |

The reads take back a `suppress_msg` of warnings 1110 and 1111 first, since a suppressed warning would hide a group without a match. A cell whose arcs are left out at a corner, such as a constraint table that misses its check and stands in `signoff/pending`, is refused wherever it is read. Read a library of the cells that your design uses, which `goagelib subset IN -c CELL... -o OUT` cuts from a merged library.

Three warnings are left once the recipe accepts its libraries.

| warning | reason |
|---|---|
| Warning 1110, port VDD not found in the kit's cell | goagelib's cells carry the `pg_pin` groups VDD and VSS that the specification requires, and the kit's cells have none. OpenSTA reads a `pg_pin` as a port. |
| Warning 1110, port VSS not found in the kit's cell | as above |
| Warning 1140, library already exists | `define_corners` needs the kit's library read once for each corner, and the second read finds it loaded |

`make verify` runs the `beside_kit` check. It times `sta/designs/beside_kit.v`, a NAND and an inverter of the kit between two `sg13g2_dfrbp_2` of goagelib, with a 50 ps clock transition and 4 fF of wire on every net, so that every lookup lies between grid points. It compares OpenSTA's clock-to-Q delay and transition and the setup time of goagelib's flip-flop with goagelib's own table at the slew and load that `report_dcalc` gives, and the NAND's delay and transition with the kit's table, at both corners. Each must agree within 0.1 ps. The test `tests/test_beside_kit.py` runs the same check with goagelib's libraries read first, and there the clock-to-Q and setup items fail at both corners.

A design with a latch is timed the same way. `tests/test_recipe_latch.py` maps `sta/designs/map.v` with `sta/map.tcl`, its four flip-flops and its latch to goagelib's library and its logic to the kit's, and times the mapped netlist through the recipe with `sta/latch_check.tcl`. The setup and hold of the latch's D against GATE that OpenSTA looks up at each corner must equal goagelib's own tables at the slews that `report_dcalc` gives within 0.1 ps, and the recipe must refuse the same design when the latch's setup group is cut from the aged library.

### Mapping in Yosys

`sta/map.tcl` maps flip-flops and latches with `dfflibmap` to goagelib's library and logic with `abc` to the kit's, since a library of sequential cells gives ABC nothing to map. It takes its inputs from the environment.

| variable | names |
|---|---|
| `GOAGELIB_MAP_LIBERTY` | goagelib's library |
| `GOAGELIB_MAP_KIT_LIBERTY` | the kit's library of the same corner |
| `GOAGELIB_MAP_DESIGN` | the Verilog design, whose top module is `map` |
| `GOAGELIB_MAP_STAT` | the JSON file that receives the cell counts |
| `GOAGELIB_MAP_NETLIST` | the Verilog file that receives the mapped netlist, where you set it |

Run it as `TMPDIR=/tmp yosys -c sta/map.tcl`, since yosys-abc can hang where TMPDIR is a long path.

## Start state and history

A node that no transistor drives, such as net9 between XN5 and XN6 in the master of `sg13g2_dfrbp_2`, keeps the charge that the last input edge coupled onto it. A bench that forces its start state with `.ic` sets such nodes to values that no operating cell sees. The hold tables of `sg13g2_dfrbp_2` written that way read 0.7 to 19.9 ps lower at `typ_1p20V_25C`, and 1.2 to 28.8 ps lower at `typ_1p20V_25C_eol`, than the ones that this version writes from a switched start, which is the unsafe direction for a timer. Every edge, hidden-power, capacitance, constraint and pulse-width run therefore writes its start state through the cell's pins. Nothing but the supplies and the inputs is set at t = 0, so the operating point there is the one that the inputs force.

A prologue has three parts, and every prologue edge runs at the smallest grid slew, 18.6 ps.

| part | what happens |
|---|---|
| first step | At t = 0 the inputs sit at the first step of a write, in which an asserted reset or an open latch forces the storage. |
| write | The write's later steps follow 0.5 ns apart. A step that switches an output also waits 8 ns per pF of load for it to settle. |
| start step | Every input that is not at its start level moves there, and its ramp ends T before the first ramp of the measured event. |

The writes of a cell stand in `[[write]]` of its description, and the bench takes the first that serves. `sg13g2_dfrbp_2` has a reset, and a capture of D = IQ on a rising CLK after a reset. `sg13g2_dlhrq_1` has a reset, an open latch with D = IQ, and the same latch closed a stage before D moves. A logic model of the cell's `ff` or `latch` group decides whether a write serves. It must store the start state's IQ, no step may move the capturing edge together with a pin that it captures, and the start step may switch no output.

### Histories

| history | the inputs before the measured event |
|---|---|
| `0.5ns`, `2ns`, `10ns` | The start step moves at least one input, and its ramps end T before the event. |
| `held` | The inputs that the write leaves free sit at their start levels from t = 0, and the write's own pins make their last move 10 ns before the event. A state that the inputs force is held from t = 0 with no write at all. |
| `reopened` | A latch closes holding the value opposite to the D that it will pass, in reset where that value is 0, and then opens in the start state, its enable's ramp ending 2 ns before the event. It serves the setup, hold, recovery, removal and pulse-width benches alone. |

While a latch is open, nodes of its feedback that no transistor drives, such as net92 between XP6 and XP5 of `sg13g2_dlhrq_1`, keep the charge of the phase before it opened. That charge moves the hold of D falling and the recovery of RESET_B, so those tables take the reopened history, whose latch held the other value before it opened.

T is measured from the end of an input's last prologue ramp to the start of the event's first ramp, the clock or the searched data edge, so no two ramps of one source overlap even at the slowest slew, where a ramp lasts 4.18 ns. A start state admits a T history only where some input must move into it after a write, the held history only where a write leaves the other inputs at their start levels, and the reopened history only where the latch is open. The reopened history takes only the writes of the description that name it, and no other history takes those. `sg13g2_dfrbp_2` holding Q = 1 with D = 0 has no held history, and a state that a capture leaves with every input at its start level, such as the clear arcs with CLK high, has no T history. The history command counts such histories as not applicable.

### Choosing the history of each kind

`goagelib history --cell CELL --corners CORNER...` runs every arc, hidden-power, capacitance and constraint bench of the cell at the corners of its tables under every history that its start state admits. It ranks the histories of each kind by their worst shortfall from the strictest value at any point, where the strictest is the latest output, the largest setup, hold, recovery, removal or pulse width, or the most energy or capacitance. It also ranks the histories of each constraint table apart. You write the rankings into `[history]` of the description, and those of the tables into `[history.tables]`, keyed as "D hold_falling fall_constraint". Each bench takes the first history of its kind that its state admits, and a constraint table the first of its own ranking where it has one. The records go to `build/history/CELL.json`. The measurement runs apart from the CI sample.

The table gives the runs of `goagelib history --cell CELL --corners typ_1p20V_25C typ_1p20V_25C_eol` that chose the committed rankings, by kind, and for the latch's constraints by table. The run of the latch took 2 min 55 s on 7 workers from an empty cache. The spread is the largest difference between two histories at one point, and the shortfall is how far the chosen history falls below the strictest one at its worst point. Each point is one bench at one table corner and one of the two corners.

| cell | kind | chosen | spread | shortfall of the chosen | not applicable |
|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | clock to output | 2ns | 0.24 ps | 0.16 ps | held at 16 of 32 points |
| sg13g2_dfrbp_2 | clear and preset | 10ns | 1.42 ps | 0.00 ps | T histories at 16 of 32 points |
| sg13g2_dfrbp_2 | setup | 10ns | 0.80 ps | 0.22 ps | none |
| sg13g2_dfrbp_2 | hold | 0.5ns | 2.78 ps | 0.08 ps | held at 8 of 16 points |
| sg13g2_dfrbp_2 | recovery | held | 2.28 ps | 0.00 ps | none |
| sg13g2_dfrbp_2 | removal | 0.5ns | 4.15 ps | 0.00 ps | none |
| sg13g2_dfrbp_2 | pulse width | 10ns | 0.87 ps | 0.20 ps | none |
| sg13g2_dfrbp_2 | hidden power | 2ns | 0.48 fJ | 0.31 fJ | T histories at 20 and held at 12 of 120 points |
| sg13g2_dfrbp_2 | pin capacitance | held | 0.18 fF | 0.00 fF | T histories at 4 of 12 points |
| sg13g2_dlhrq_1 | clock to output | 2ns | 6.86 ps | 0.57 ps | held at 8 of 16 points |
| sg13g2_dlhrq_1 | data to output | 0.5ns | 0.43 ps | 0.00 ps | none |
| sg13g2_dlhrq_1 | clear | 10ns | 2.99 ps | 0.00 ps | held at 8 of 24 points |
| sg13g2_dlhrq_1 | setup, D rising | 0.5ns | 24.04 ps | 0.06 ps | none |
| sg13g2_dlhrq_1 | setup, D falling | 2ns | 12.61 ps | 0.00 ps | none |
| sg13g2_dlhrq_1 | hold, D rising | reopened | 15.79 ps | 0.00 ps | none |
| sg13g2_dlhrq_1 | hold, D falling | reopened | 11.36 ps | 0.00 ps | none |
| sg13g2_dlhrq_1 | recovery | reopened | 19.91 ps | 6.78 ps | none |
| sg13g2_dlhrq_1 | removal | 10ns | 17.78 ps | 1.53 ps | none |
| sg13g2_dlhrq_1 | pulse width of GATE | 0.5ns | 3.22 ps | 0.00 ps | reopened at 4 of 4 points |
| sg13g2_dlhrq_1 | pulse width of RESET_B | 10ns | 0.62 ps | 0.00 ps | reopened at 4 of 4 points |
| sg13g2_dlhrq_1 | hidden power | held | 0.56 fJ | 0.39 fJ | held at 4 of 88 points |
| sg13g2_dlhrq_1 | pin capacitance | held | 0.11 fF | 0.00 fF | none |

Where the chosen history does not apply to a bench, the bench takes the next of its kind's ranking. Histories that tie on the worst shortfall rank by their mean shortfall, which decides the hidden power of `sg13g2_dfrbp_2`, where every T history falls 0.31 fJ short at its worst point. The latch's GATE to Q arc shows the largest spread, 6.86 ps between a D held from the start and a D that moved shortly before GATE. Among the latch's constraints the reopened history spreads most, since its latch held the other value. It gives the largest hold of both senses at every point. It gives the largest recovery at the RESET_B slew of 2.5074 ns, 15.0 ps to 18.9 ps above the next, and a held start gives a recovery up to 6.78 ps larger at 18.6 ps, which lies within 5% or 2 ps of the value there. It gives the least setup and removal, so those tables keep a T history. The timed path check moves ff1's D the first T of the clock-to-output ranking before each clock edge, 2 ns for `sg13g2_dfrbp_2`.

### Cost of a prologue

A prologue adds simulated time, not runs. Under a fixed step cap small enough for the output edge, its quiet stretch costs as many points per nanosecond as the edge. With the edge runs' step caps fixed at 2.5 ps at the smallest slew and at most 10 ps elsewhere, a `make report` of the switched-start code took 12 min 34 s on 6 workers. It took 6 min 26 s with the step control below under a 10 ps cap, and 3 min 51 s under the 20 ps cap of this version. Every transient therefore takes its steps from the truncation error under `trtol=1` and `reltol=1e-5`, capped at 20 ps. `tests/test_bench.py` runs the four corners of the clock-to-output tables at both typical corners, and one clear point, both that way and on a fixed 1.25 ps step with ngspice's own tolerances, and no delay or transition may differ by more than 0.5%, nor any energy by more than 0.5% or 0.1 fJ. `tests/test_constraint_step.py` searches a hold and a recovery limit to 0.25 ps both that way and on a fixed 2.5 ps step, and the two must agree within the search's 1 ps resolution.

`goagelib characterize` and `make sample` print the time points of their runs beside the run count. A run's time points are its simulated time over its step cap, and the line also gives the steps that ngspice took, which truncation-error control makes the larger figure.

## Grids

A timing arc starts from its kit grid and gains midpoints where bilinear interpolation misses a simulated midpoint by more than 2.5% or 1 ps, or its power by more than 2.5% or 0.5 fJ. A constraint table starts from the kit's 4 by 4 grid and gains the midpoint of every interval where interpolation misses a direct search by more than 2.5% or 1 ps, over at most 6 rounds and up to 16 values an axis. The searches lie at the midpoints along every grid line of the other axis and at the centre of every cell, and a centre that misses splits the axis whose midpoints on the cell's own grid lines missed more. The index values of `sg13g2_dfrbp_2` come from an earlier refinement, which stopped at 8 values an axis and searched no cell centres. The CLK axis of its `hold_rising` tables also holds 80.82 ps, the midpoint of the first interval, where the constraints check of every interval, run on the files of the version before, found interpolation 2.57 ps optimistic at 62.2 ps and 62.2 ps at `typ_1p20V_25C`. A pulse-width table also gains the slew at which its limit turns from the cell's own response to the input ramp, since a pulse can't be narrower than its ramp.

`goagelib refine` does this once for a cell at the corners you name and prints the index values, the union over those corners. You write them into `cells/CELL.toml`, and from then on `goagelib characterize` and `make sample` measure each arc and table on those points alone. The kit's index values stay a subset. An arc without such values, as every arc of `sg13g2_dlhrq_1` today, is refined in every characterization.

A constraint table is searched again at fixed points 35% into its intervals, along both diagonals of its cells, so that every interval of each axis and each corner cell holds one. A table that misses those searches by more than 5% or 2 ps is left out of the library and listed in `signoff/pending` with its error. Each constraint point starts from a guess taken from the points above it and to its left in the same table, and the tables are searched one anti-diagonal at a time so that those points are known. The margin of a flip-flop's trial is the inverse of the output's push-out, which is nearly straight in the offset near the limit, so the line through two trials lands within the 1 ps resolution in about four runs. A latch's margin is a logarithm, as Constraints of a latch describes.

`goagelib characterize`, `goagelib refine` and `make sample` print a progress line every hundred runs.

## Own checks

`make verify` runs the checks that the sign-off leaves to the project. Each prints one line per item and fails when any item fails or a check can't run.

| check | `goagelib verify --only` | bound |
|---|---|---|
| aging never speeds a cell up | `aging` | aged delay at least the fresh one less 1 ps |
| mapping | `mapping` | Yosys maps the 4 flip-flops and the latch of `sta/designs/map.v` to goagelib's merged library of each corner and its logic to the kit's library of that corner |
| beside the kit's library | `beside_kit` | OpenSTA's lookups of goagelib's and the kit's tables on `sta/designs/beside_kit.v` within 0.1 ps of each table |
| timed path | `path` | OpenSTA within 10% of ngspice on `sta/designs/path.v` |
| constraints at unseen points, 35% into every interval along both diagonals of each table | `constraints` | 5% or 2 ps, and a left-out table stands in `signoff/pending` |
| hidden-power conditions | `hidden` | a `when` never names its own pin, toggling the pin under it changes no output on the edges that the group gives energy for, and every toggle that moves no output is charged to exactly one group |
| fresh power against the kit | `kit_power` | median error at most 40% over the energy of every event, each kit convention applied |
| power at unseen points | `power` | 5% or 1 fJ, whichever is larger |
| total power of one toggling flip-flop | `sta_power` | OpenSTA within 12% of ngspice on `sta/designs/toggle.v` |

The power check runs every power table again at fixed points 35% into its intervals, in both axes and in the last interval, where no characterization run lies. It compares the run of each state with the table of the group that the state selects, so a group whose states differ fails where its mean lies too far from one of them. The power and constraint checks write their own decks, whose prologues place the write steps later and twice as far apart as the characterizer's, with the same start step and history, and every line names the history of its runs. The timed path check names the history of ff1's data. The total-power check catches an event written whole on both Q and Q_N, which every table-by-table comparison would pass. Its bound of 12% holds the share by which OpenSTA's weighting of the hidden-power `when` conditions by signal probability differs from the run, where D equals Q at every clock fall. The check computes that share from the library's tables and prints it, 5.41% for `sg13g2_dfrbp_2` at `typ_1p20V_25C` in the `make verify` of this version.

### Fresh power against the kit

The kit and goagelib split one event's energy between tables differently, so the kit check compares whole events. An event is one input edge from one stable state of the cell, such as CLK rising with D = 1, Q = 0 and RESET_B = 1. For each library the check sums the tables that a Liberty reader charges for the event, at each of the kit's grid points of the edge's slew and the output's load.

| side of the event | tables charged |
|---|---|
| each output that switches | the group of that output whose `related_pin` is the toggling pin and whose `when` holds before the edge |
| the toggling input | every group of that pin whose `when` holds, or the group without `when` where none holds |

Before it compares, the check applies the kit's own conventions for each cell. They are committed in the `[kit_power]` section of the cell's description, and the check derives them again from the kit's tables alone and fails where the two differ. The evidence below is what that derivation prints at `typ_1p20V_25C` in `make verify`, and `tests/test_verify_kit_power.py` holds the committed digits to it.

| cell | kit convention | evidence in the kit |
|---|---|---|
| `sg13g2_dfrbp_2` | each output table holds half of C VDD^2, taken out before comparing, and Q and Q_N each hold a whole capture or clear, so the kit's outputs count once | fitted slopes of 0.7165 to 0.7205 pJ/pF against 0.72, and each table 1.27 to 1.43 times the one-output sibling `sg13g2_dfrbpq_2`'s table of the same event |
| `sg13g2_dlhrq_1` | the output tables hold no load energy | fitted slopes of -0.0006 to 0.0002 pJ/pF |

goagelib's own tables hold no load energy and split a two-output event evenly between Q and Q_N. The gate is the median error over every event entry of every compared cell. An entry where both energies are 0 is left out and counted, and one where only the kit's is 0 counts as infinite. An event whose output move one library charges to no table, such as the latch's RESET_B rise arc that goagelib leaves out, is left out and named. The check also prints the median per cell, the five largest differences in fJ, and, without gating, the old table-by-table figure and the event figure under OpenSTA's reading. That reading comes from a run of `sta/power_reading.tcl` on the kit's latch, in which OpenSTA 3.1.0 charges D's group without `when` on every toggle at a duty of 1.00, beside the groups whose `when` holds.

## Degradation report

`make report` runs `goagelib report`. It pairs the fresh and aged file of each cell at every corner pair under `lib/`, takes D = 1 - aged/fresh for every entry of every table, and writes the result into `build/report/`. A corner pair with no file yet is named as not written. A cell with a file at only one corner of a pair, a table in one file but not the other, a table whose index values differ, and a file that can't be read each stop the command with one line that names the file or table.

| file | holds |
|---|---|
| `report.rst` | statistics of D by kind and by cell, the guard band, the hold slack beside the kit's library, the stress table of every cell, and the kit power reason |
| `CORNER_KIND.png` | one histogram of D for each arc kind at each aged corner |
| `guard_band_short.csv` | every entry that a flat guard band set at the median leaves short, with its margin in percent and in the kind's unit |
| `degradation.rst` | the summary, without pictures and long lists |
| `extract/`, `extracted/`, `post_layout/` | Magic's run folders and the kit-grid power libraries of the extracted netlists |

The kinds are clock-to-output, data-to-output and clear and preset delay and transition, setup, hold, recovery, removal, minimum pulse width, output internal power, hidden power, leakage per state and pin capacitance. An arc that slows with age has a negative D, as the equation of "The Impact of Aging on the Radiation Robustness of Combinational Cells" defines it. An entry whose fresh value is zero, or whose sign differs between fresh and aged, has no useful ratio. It is counted and listed apart and left out of the statistics.

The guard band table gives, for each kind, the flat margin that covers every entry, its 95th percentile and its median, both as aged - fresh in ps, fJ, pW or fF and as (aged - fresh) / abs(fresh) in percent, with the count of entries that a margin set at the median leaves short. The constraint kinds are given in ps alone, since their fresh values often lie near zero, where a percent says nothing. This is the figure that the aged tables let you put in place of a flat guard band. The report also gives the setup and hold slack of the recipe's design at the fresh and the aged corner, since you time hold on both.

The summary is committed as `doc/degradation.rst`. `make summary` writes it again, and CI fails when the committed file differs from what `make report` writes from the committed libraries.

### Kit power reason

The fresh power may differ from the kit's tables by a median of 40%. The report measures how far each step of the event comparison moves that median, and whether wiring capacitance explains what is left. For the second question it extracts `sg13g2_dfrbp_2` and `sg13g2_dlhrq_1` from the kit's layout with Magic and the kit's own rules, capacitance only, and characterizes their output and hidden power on the kit's grid at `typ_1p20V_25C`, with the models' `pre_layout` allowance at its default of 1 and at 0. The extracted netlists carry the kit's net names, matched by netgen, and each extraction refuses a layout whose transistors differ from the kit's. The written libraries stay on the plain netlists.

The figures below are those of `doc/degradation.rst`, which `make report` wrote in this version and which CI checks against its own run.

| comparison | netlists | both cells | `sg13g2_dfrbp_2` | `sg13g2_dlhrq_1` |
|---|---|---|---|---|
| table by table | plain | 37.46% | 10.40% | 98.67% |
| by event, a two-output event counted on each output | plain | 38.74% | 39.15% | 29.08% |
| by event, each kit convention applied (the gate) | plain | 16.60% | 13.57% | 29.08% |
| by event under OpenSTA's reading | plain | 68.92% | 77.44% | 38.63% |
| by event, each kit convention applied | extracted | 40.17% | 41.38% | 31.96% |
| by event, each kit convention applied | extracted, `pre_layout=0` | 16.95% | 15.26% | 22.07% |

Summing whole events, with the kit's capture counted once as its sibling shows it is held, takes the median from 37.46% to 16.60%. Wiring capacitance does not narrow it further. The report also times one toggling `sg13g2_dfrbp_2` in OpenSTA with either library against the ngspice run of the `sta_power` check. OpenSTA gives 77.476 uW with the kit's library and 35.268 uW with goagelib's, against 33.558 uW in ngspice. Two kit conventions count twice there: the kit's output tables hold half of the load's C VDD^2, which OpenSTA charges again as switching power, and Q and Q_N each hold a whole capture, which OpenSTA adds.

The extracted totals are 17.721 fF for `sg13g2_dfrbp_2` and 8.150 fF for `sg13g2_dlhrq_1`, and one extraction takes about a second.

## Sample

`make sample` characterizes `sg13g2_dfrbp_2` at `typ_1p20V_25C_eol` into `build/sample/` from an empty cache, on the index values of its description, prints its run count, time points, steps and time, and fails past 2,800 runs. It leaves out the characterizer's searches at unseen points, which `make verify` runs in CI at the same points on every committed library. A table that those searches would leave out of a committed file therefore shows as a difference in the rebuilt check. The `make sample` of this version's files, from an empty cache, took 2,520 runs of 0.931 million time points in 263 s on 8 workers and wrote a file equal to the committed one. `[[rebuilt]]` in `signoff/goagelib.toml` compares it with the committed file. Its run count and times are given under Runs and the cache. `sg13g2_dlhrq_1` stays out of the sample, because its characterization would take the sum past the budget. The characterization of the latch at `typ_1p20V_25C_eol` of this version took 5,241 runs of 1.718 million time points in 283 s on 8 workers from an empty cache.

## Corners

| corner | process | VDD (V) | temperature (C) | netlist | state |
|---|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 | 25 | fresh | written |
| typ_1p20V_25C_eol | tt | 1.20 | 25 | aged | written |
| slow_1p08V_125C | ss | 1.08 | 125 | fresh | pending |
| slow_1p08V_125C_eol | ss | 1.08 | 125 | aged | pending |
| slow_1p08V_150C | ss | 1.08 | 150 | fresh | pending |
| slow_1p08V_150C_eol | ss | 1.08 | 150 | aged | pending |

The shift law has no temperature term, so every aged corner uses the same shifts. The 150 C corners lie past the kit's hottest library, at 125 C, so they are extrapolated and take that library's header and grids. The header comment of every library at 150 C says both.

## Further reading

- `doc/design_review.rst` lists the faults found in the plan, their fixes and the tests that cover them.
- `doc/degradation.rst` gives the degradation of every written cell, the guard band it justifies, and the kit power reason.
- `signoff/pending` lists everything that is not built or not met yet.
