# Cases of the kit power check

These libraries are test inputs for `goagelib verify --only kit_power`. Every number in them is made up, so none of them describes a real cell. The kit-like libraries stand in for the kit's file and keep its accounting, in which an output table holds the whole event's energy and half of the load's C VDD^2. The project libraries keep goagelib's accounting, in which each output that switches holds an even share of the event's energy with the load's charge taken out.

Every output table is 3 by 3 over the slews 0.02, 0.2 and 1 ns and the loads 0.001, 0.1 and 0.3 pF. Hidden tables have the same three slews, except the kit's D tables of `flop` when `CLK`, which carry their own slews 0.11 and 0.6 ns between the project's points.

| file | holds | compared with |
|---|---|---|
| `kit_flop.lib` | flip-flop `flop` with Q and Q_N, output tables with a load slope of 0.72 pJ/pF, scalar zero rise and fall tables of the clear arcs, and a CLK group without a when | the project flip-flops |
| `project_flop.lib` | `flop` whose every table converts to the kit's value exactly, with D's kit group when `CLK` split into `CLK&RESET_B` and `CLK&!RESET_B` | `kit_flop.lib` |
| `project_flop_no_power.lib` | `flop` without any internal power group | `kit_flop.lib` |
| `garbled.lib` | `project_flop.lib` cut off inside a power group of pin D | `kit_flop.lib` |
| `kit_latch.lib` | latch `latch` with Q, output tables without a load slope, equal and opposite rise and fall tables from D, and a D group without a when | `project_latch.lib` |
| `project_latch.lib` | `latch` equal to the kit's tables, except the arc from D, which only holds when `GATE&RESET_B` | `kit_latch.lib` |
| `kit_gate.lib` | `latch` with one output table from GATE, 0.1, 0.2 and 0.4 pJ by slew | the project gate cases |
| `project_gate_past.lib` | errors of 0 to 80% rising through the table, with the median at 40.1% | `kit_gate.lib` |
| `project_gate_under.lib` | the same with the median at 39.9% | `kit_gate.lib` |
| `project_gate_reversed.lib` | errors of 80 down to 0%, with the median at 39.9% | `kit_gate.lib` |
