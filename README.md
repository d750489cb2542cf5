# goagelib

goagelib writes end-of-life Liberty for the sequential cells of the IHP SG13G2 standard-cell library. It finds how often each transistor sits under bias temperature instability stress, shifts each threshold by the stress-probability law of "The Impact of Aging on the Radiation Robustness of Combinational Cells" (section III), and characterizes the fresh and the aged cell with the same ngspice benches. You get one Liberty file per cell and corner, which OpenSTA and Yosys read in place of a flat guard band.

## Quick start

Install the package and build the netlists and merged libraries of the default corners:

```
python3 -m pip install -e . && make
```

Run the tests:

```
python3 -m pytest -m "not miss"
```

Tests marked `miss` are failing cases that stay in the suite. Each one has a `miss:` row in `signoff/pending` that says what it shows, and CI runs them apart from the others.

## What you need

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, lark, jinja2, matplotlib and pytest | the package and its tests |
| ngspice 45 with `libngspice.so` | every simulation, through `ctypes` |
| the ihp-sg13g2 kit under `$PDK_ROOT` | netlists, models, `.spiceinit`, header values and index vectors |
| Yosys and OpenSTA (`yosys`, `sta`) | the mapping and timed-path checks |
| `signoff` | the project's sign-off |
| GNU make and patch | the build and the planted faults |

`signoff run signoff/goagelib.toml` is the project's sign-off. Only its last line, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and no release is cut while that list holds a row.

## How a library is made

| stage | command | output |
|---|---|---|
| stress analysis | `goagelib stress CELL` | stress probability and shift of each transistor |
| netlists | `goagelib netlists` (`make netlists`) | `build/netlist/CORNER/CELL.sp` for five cells at six corners |
| characterization | `goagelib characterize --cells CELL --corners CORNER` (`make characterize`) | `lib/CORNER/CELL.lib` |
| merge | `goagelib merge -o OUT IN...` (`make libraries`) | `build/lib/CORNER.lib` |
| own checks | `goagelib verify ...` (`make verify`) | PASS or FAIL for each item |
| sample | `goagelib sample` (`make sample`) | `build/sample/`, with its run count and time |

At a fresh corner the netlist is the kit's subcircuit unchanged. At an end-of-life corner each transistor's gate gets a series source `VAGE_<device>` that raises its threshold magnitude by its shift. The characterizer and the sign-off simulate the same files.

Each per-cell file in `lib/` is a whole library with its header, so you can read it alone. It is generated, names the command that made it, and stays under 50 KB.

## What a library holds

| group | Liberty | how it is measured |
|---|---|---|
| clock to output | `rising_edge` timing on Q and Q_N, cell_rise, cell_fall and both transitions | one edge of CLK from a preset state, every output loaded alike |
| asynchronous clear and preset | `clear` on Q and `preset` on Q_N, split by a `when` on CLK | one edge of RESET_B from a preset state |
| constraints | setup and hold of D, recovery and removal of RESET_B, pulse widths of CLK and RESET_B | bisection to 1 ps on the output's push-out past 10% |
| pin capacitance | `capacitance`, `rise_capacitance`, `fall_capacitance` | charge over swing in a state where no output moves |
| leakage | `leakage_power` with `when` for every state, and `cell_leakage_power` | operating point with each storage loop preset |

Thresholds, units and index vectors come from the kit's shipped library of the matching corner. Timing grids gain midpoints where bilinear interpolation misses a simulated midpoint by more than 2.5% or 1 ps. A constraint table is searched again at fixed points between its grid points, and a table that misses those searches by more than 5% or 2 ps is left out of the library and listed in `signoff/pending` with its error.

## Corners

| corner | process | VDD (V) | temperature (C) | netlist | state |
|---|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 | 25 | fresh | written |
| typ_1p20V_25C_eol | tt | 1.20 | 25 | aged | written |
| slow_1p08V_125C | ss | 1.08 | 125 | fresh | pending |
| slow_1p08V_125C_eol | ss | 1.08 | 125 | aged | pending |
| slow_1p08V_150C | ss | 1.08 | 150 | fresh | pending |
| slow_1p08V_150C_eol | ss | 1.08 | 150 | aged | pending |

The shift law has no temperature term, so every aged corner uses the same shifts.

## Further reading

- `doc/design_review.rst` lists the faults found in the plan, their fixes and the tests that cover them.
- `signoff/pending` lists everything that is not built or not met yet.
