# Cases of the result cache

These files are cache entries for `tests/test_cache.py`. The test copies one of them to the place of an entry in a temporary cache folder and then loads it, as a caller that reads `delay` and `transition` would. Only `good.json` is a hit. Every other entry is a miss, and loading it prints a warning that names the file.

| file | holds | load gives |
|---|---|---|
| `good.json` | delay 245 ps and transition 21.3 ps | a hit |
| `garbage.json` | the text `garbage, not json` | a miss |
| `empty.json` | an empty object | a miss |
| `no_delay.json` | the transition alone | a miss |
| `string_value.json` | the delay as a string | a miss |
| `nan_value.json` | the delay as `NaN` | a miss |
| `infinite_value.json` | the delay as `Infinity` | a miss |
| `list.json` | both numbers in a list, not an object | a miss |
