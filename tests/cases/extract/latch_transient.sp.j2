* {{ title }}: the latch passes D while GATE is high and holds it once GATE falls
.lib cornerMOSlv.lib {{ models }}
.include {{ netlist }}
.temp {{ temp }}

* supplies
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0

* RESET_B held high, GATE high up to 4 ns, D high from 1 ns to 3 ns and again from 5 ns
Vreset_b RESET_B 0 {{ vdd }}
Vgate GATE 0 pwl(0 {{ vdd }} 4n {{ vdd }} 4.05n 0)
Vd D 0 pwl(0 0 1n 0 1.05n {{ vdd }} 3n {{ vdd }} 3.05n 0 5n 0 5.05n {{ vdd }})

* cell under test with a small load
Xdut Q D GATE RESET_B VDD VSS sg13g2_dlhrq_1
Cload Q 0 2f
.end
