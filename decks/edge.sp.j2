{# Shared body of the edge benches: supplies, stimulus, cell and loads #}
.lib cornerMOSlv.lib {{ models }}
.include {{ netlist }}
.temp {{ temp }}
.param ramp={{ ramp }} stage={{ stage }} hold=0
{% for output in outputs %}
.param cload_{{ output | lower }}={{ minimum_load }}
{% endfor %}

* supplies
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0

* stimulus: held inputs or a staged prologue that writes the state, then the swept edge
{% for source in sources %}
V{{ source.pin }} {{ source.pin }} 0 pwl({{ source.points }})
{% endfor %}

* cell under test
Xdut {{ ports | join(" ") }} {{ cell }}

* ideal output loads
{% for output in outputs %}
Cload_{{ output }} {{ output }} 0 {cload_{{ output | lower }}}
{% endfor %}

{% if window %}
* power window: high once the swept ramp and its tail are over
Vwindow window 0 pwl(0 0 1n 0 1.001n 1)

{% endif %}
{% if initial %}
* start in the state: the operating point holds these nodes, then lets go
.ic {{ initial | join(" ") }}

{% endif %}
* end once the switching outputs have settled after the edge
Bsettle settle 0 V = {{ settle_expression }}
