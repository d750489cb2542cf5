# Cases of the hidden-power check

These libraries are test inputs for `goagelib verify --only hidden`. Every number in them is made up, so none of them describes a real cell. Most are copies of `flop.lib` or `latch.lib` with one change, and the first comment line of each file says what it is.

| cell | storage | inputs | outputs |
|---|---|---|---|
| `flop` in `flop.lib` | ff clocked on CLK with next state D and clear `!RESET_B` | CLK, D, RESET_B | Q, Q_N |
| `latch` in `latch.lib` | latch enabled by GATE with data D and clear `!RESET_B` | D, GATE, RESET_B | Q |

The check reports two kinds of item. A group item judges one hidden-power group, which must not name its own pin and must change no output on the edges it gives a table for. A coverage item judges one input pin of a cell. It passes when every toggle of that pin that moves no output, from every stable state, is charged to exactly one hidden group of the pin, and that group gives the table of the edge. The coverage items of a cell come before its group items.

You can expect `flop.lib`, `latch.lib` and the two project cases to pass whole. Most other cases were written to exercise one group, so they hold only a few groups and fail coverage on the pins they leave bare. The tests assert those coverage results too, with the counts worked out from each case's groups.

| file | holds | group items | coverage items |
|---|---|---|---|
| `flop.lib` | the flip-flop with a group for every quiet toggle | pass | pass |
| `latch.lib` | the latch with a group for every quiet toggle | pass | pass |
| `sg13g2_dfrbp_2.lib` | the hidden groups of sg13g2_dfrbp_2 as the project writes them | pass | pass |
| `sg13g2_dlhrq_1.lib` | the hidden groups of sg13g2_dlhrq_1 as the project writes them | pass | pass |
| `flop_uncovered_state.lib` | `flop.lib` without the CLK group when `D&RESET_B&!Q` | pass | CLK fails, as its fall from D=1 RESET_B=1 Q=0 is charged to no group |
| `flop_double_charge.lib` | `flop.lib` with a D group when `CLK` beside the one when `CLK&RESET_B` | pass | D fails, as each of its toggles with CLK high is charged to two groups |
| `flop_missing_table.lib` | `flop.lib` whose CLK group when `D&RESET_B&Q` gives no rise_power | pass | CLK fails, as its rise from D=1 RESET_B=1 Q=1 falls to that group |
| `flop_capture.lib` | a CLK group when `D&RESET_B&!Q` that gives rise energy | that group fails on its rise | every pin fails |
| `flop_clock_condition_on_data.lib` | the CLK condition `D&RESET_B&Q` moved to D | that group fails | every pin fails, and one D fall is charged twice |
| `flop_data_condition_on_clock.lib` | the D condition `CLK&RESET_B` moved to CLK | that group fails | every pin fails, and one CLK fall is charged twice |
| `flop_swapped.lib` | the conditions of CLK and D swapped | all four groups fail | every pin fails |
| `flop_one_edge.lib` | groups that give energy only for the edge that changes no output | pass | every pin fails, and one RESET_B fall lacks its table |
| `flop_other_edge.lib` | the groups of `flop_one_edge.lib` giving energy for the other edge | both fail | every pin fails, and CLK and RESET_B each miss a table |
| `flop_set_reset.lib` | clear and preset on SET_B, where clear wins | pass | every pin fails |
| `flop_set_reset_no_var.lib` | clear and preset without clear_preset_var | both fail | the cell fails as it can't be judged |
| `flop_unknown_pin.lib` | a CLK condition naming SET_B, which the cell lacks | that group fails | every pin fails, and CLK repeats the unknown name on each toggle |
| `flop_vacuous.lib` | conditions that no state before the edge satisfies | the CLK group when `D&!D` and the RESET_B group when `CLK&Q` fail | every pin fails |
| `flop_no_when.lib` | a CLK group without when | that group fails | D and RESET_B fail, and CLK passes through the group without when |
| `flop_garbled_when.lib` | a CLK condition that can't be parsed | that group fails | every pin fails, and CLK repeats the parse error on each toggle |
| `flop_statetable.lib` | the flip-flop given by a statetable only | the cell fails | the cell fails as it can't be judged |
| `latch_gate_reset_only.lib` | a GATE condition on RESET_B alone | that group fails | every pin fails, and two GATE toggles are charged twice |
| `buffer.lib` | a buffer with a hidden group and no storage | the cell fails | the cell fails as it can't be judged |
| `flop_garbled.lib` | `flop_one_edge.lib` with a stray token in a pin | the library fails to parse | none |
| `no_cell.lib` | a library header without a cell | the library fails as it holds no cell | none |
