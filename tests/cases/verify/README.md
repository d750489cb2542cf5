# Cases of the verification checks

These libraries are test inputs for `goagelib verify`. Every number in them is made up, so none of them describes a real cell. The flip-flop `test_dff_1` has a `rising_edge` timing group and a `clear` timing group on Q, with 2 by 2 tables over the slews 0.02 and 0.2 ns and the loads 0.001 and 0.1 pF.

| file | holds | used by |
|---|---|---|
| `fresh.lib` | the fresh flip-flop | aging order |
| `fresh_no_clear.lib` | `fresh.lib` without the clear timing group | aging order |
| `aged.lib` | every value later than in `fresh.lib`, and cell_rise refined by the slew 0.11 ns | aging order |
| `aged_inside_limit.lib` | `aged.lib` with cell_rise at slew 0.2 ns and load 0.1 pF 0.9 ps below fresh | aging order |
| `aged_past_limit.lib` | the same value 1.1 ps below fresh | aging order |
| `aged_no_clear.lib` | `aged.lib` without the clear timing group | aging order |
| `aged_bad_value.lib` | `aged.lib` with the value `0.45x0` in cell_rise | aging order |
| `aged_ps_unit.lib` | the numbers of `aged.lib` with a time unit of 1 ps | aging order |
| `garbled.lib` | `fresh.lib` cut off inside its first table | aging order, mapping, timed path |
| `inverter_only.lib` | one inverter and no flip-flop | mapping, timed path |
