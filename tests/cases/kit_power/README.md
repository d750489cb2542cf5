# Cases of the kit power check

These libraries are test inputs for `goagelib verify --only kit_power`, which `tests/test_verify_kit_power.py` runs on them. Every number in them is made up, so none of them describes a real cell. The kit-like libraries, whose names begin with `kit_`, stand in for the kit's file. The project libraries keep goagelib's accounting.

## How the cases are read

The check gates on the energy of each event, one input edge from one stable state of the cell. For each event it sums the tables that a Liberty reader charges in each library and compares the two sums. The tests give each made-up cell its kit convention, since no description under `cells/` commits one for it, and they give a fixed OpenSTA reading so that sta runs only on the real kit.

| cell | each kit output table holds | each output of an event that moves two holds |
|---|---|---|
| `flop` | half of C VDD^2 | the whole event, against the sibling `flopq` |
| `latch` | none of C VDD^2 | not read, as the latch has one output |

In `kit_flop.lib` each output table holds the whole event's energy and half of the load's C VDD^2. In `project_flop.lib` each output that switches holds an even share of the event's energy with the load's charge taken out, so the two outputs of an event sum to the kit's mean.

The check still prints the old table-by-table comparison beside the gate, and several cases test that comparison through its own items.

## Tables

Every output table is 3 by 3 over the slews 0.02, 0.2 and 1 ns and the loads 0.001, 0.1 and 0.3 pF. Hidden tables have the same three slews, except the kit's D tables of `flop` when `CLK`, which carry their own slews 0.11 and 0.6 ns between the project's points.

## Files

| file | holds | compared with |
|---|---|---|
| `kit_flop.lib` | flip-flop `flop` with Q and Q_N, output tables with a load slope of 0.72 pJ/pF, scalar zero rise and fall tables of the clear arcs, and a CLK group without a when | the project flip-flops |
| `project_flop.lib` | `flop` whose every table converts to the kit's value exactly, with D's kit group when `CLK` split into `CLK&RESET_B` and `CLK&!RESET_B` | `kit_flop.lib` |
| `project_flop_no_power.lib` | `flop` without any internal power group | `kit_flop.lib` and itself |
| `garbled.lib` | `project_flop.lib` cut off inside a power group of pin D | `kit_flop.lib` |
| `kit_latch.lib` | latch `latch` with Q, output tables without a load slope, equal and opposite rise and fall tables from D, and a D group without a when | `project_latch.lib` |
| `project_latch.lib` | `latch` equal to the kit's tables, except the arc from D, which only holds when `GATE&RESET_B` | `kit_latch.lib` |
| `kit_gate.lib` | `latch` with one output table from GATE, 0.1, 0.2 and 0.4 pJ by slew | the project gate cases |
| `project_gate_past.lib` | errors of 0 to 80% rising through the table, with the median at 40.1% | `kit_gate.lib` |
| `project_gate_under.lib` | the same with the median at 39.9% | `kit_gate.lib` |
| `project_gate_reversed.lib` | errors of 80 down to 0%, with the median at 39.9% | `kit_gate.lib` |
| `kit_event_latch.lib` | `latch` that keeps 18 fJ of every D edge in D's group without a when, with +0.5 and -0.5 fJ on Q from D | `project_event_latch.lib` and the cases made from it |
| `project_event_latch.lib` | `latch` with 18.5 and 17.5 fJ on Q from D when `GATE&RESET_B` and 18 fJ in D's groups when `!GATE` and `GATE&!RESET_B`, so every event sums as in the kit while the tables differ by 3600% | `kit_event_latch.lib` and `kit_unknown_pin.lib` |
| `kit_unknown_pin.lib` | `kit_event_latch.lib` with a D group when `TE`, a pin the latch lacks | `project_event_latch.lib` |
| `project_unknown_pin.lib` | `project_event_latch.lib` with Q from D when `GATE&RESET_B&!TE` | `kit_event_latch.lib` |
| `project_garbled_values.lib` | `project_event_latch.lib` with the value `O.018` in D's rise table when `!GATE` | `kit_event_latch.lib` |
| `kit_two_events.lib` | `latch` with rise tables of 0.1 pJ on Q from D and from GATE, and D listed before GATE, so that D's event comes first | the two-event projects |
| `kit_two_events_swapped.lib` | the same with GATE listed before D, so that GATE's event comes first | the two-event projects |
| `project_two_past.lib` | 0.1502 pJ from D and 0.13 pJ from GATE, errors of 50.2% and 30% with the median at 40.1% | both two-event kits |
| `project_two_under.lib` | 0.1498 pJ from D and 0.13 pJ from GATE, with the median at 39.9% | both two-event kits |
| `project_two_at_bound.lib` | 0.14 pJ from both, an error of 40% that binary rounding puts a little over 40% | `kit_two_events.lib` |
| `project_largest_gate.lib` | the GATE event off by +9, +7 and +5 fJ at the first slew and the D event by -8, -6 and 0 fJ | both two-event kits |
| `project_largest_d.lib` | the same with D and GATE exchanged | both two-event kits |
| `project_largest_tied.lib` | both events off by +9 and +4 fJ at the first two loads of the first slew | both two-event kits |
| `kit_share_limit.lib` | latches `latch_past` and `latch_under` with output slopes of 0.7925 and 0.7915 pJ/pF, just past and just inside 0.05 of VDD^2 from a half share | read alone |
| `kit_whole_limit.lib` | flip-flops `flop_whole` and `flop_split` whose outputs hold 0.708 and 0.707 times the 0.1 pJ event of their one-output sibling `flopq` | read alone |

The two limit libraries are not compared with a project. The tests read their conventions from their tables, as the check reads the real kit's.
