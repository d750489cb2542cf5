{# Shared body of the edge benches: supplies, stimulus, cell and loads #}
.lib cornerMOSlv.lib {{ models }}
.include {{ netlist }}
.temp {{ temp }}
.options {{ tolerances }}

* supplies
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0

* stimulus: a prologue that writes the start state through the pins, then
* the swept edge; each point alters every source
{% for source in sources %}
V{{ source.pin }} {{ source.pin }} 0 pwl({{ source.points }})
{% endfor %}

* cell under test
Xdut {{ ports | join(" ") }} {{ cell }}

* ideal output loads, which each point alters
{% for output in outputs %}
Cload_{{ output }} {{ output }} 0 {{ minimum_load }}
{% endfor %}

* power window: high once the swept ramp and its tail are over
Vwindow window 0 pwl(0 0 1n 0 1.001n 1)

* end once the switching outputs have settled after the edge
Bsettle settle 0 V = {{ settle_expression }}
