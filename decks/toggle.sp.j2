* {{ title }}: one flip-flop toggling every cycle
.lib cornerMOSlv.lib {{ models }}
.include {{ netlist }}
.temp {{ temp }}

* supplies
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0

* stimulus: a square clock, data that toggles at every clock fall, reset held inactive
Vclk clk 0 pulse(0 {{ vdd }} {{ clock.delay }} {{ ramp }} {{ ramp }} {{ clock.width }} {{ clock.period }})
Vd d 0 pulse(0 {{ vdd }} {{ data.delay }} {{ ramp }} {{ ramp }} {{ data.width }} {{ data.period }})
Vreset_b reset_b 0 {{ vdd }}

* flip-flop with ideal loads on both outputs
Xff {{ nodes | join(" ") }} {{ cell }}
Cq q 0 {{ load }}
Cq_n q_n 0 {{ load }}
.end
