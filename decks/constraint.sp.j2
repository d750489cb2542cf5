* {{ title }}
.lib cornerMOSlv.lib {{ models }}
.include {{ netlist }}
.temp {{ temp }}

* supplies
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0

* held inputs; each trial alters the timed pins' waveforms
{% for source in sources %}
V{{ source.pin }} {{ source.pin }} 0 pwl({{ source.points }})
{% endfor %}

* cell under test
Xdut {{ ports | join(" ") }} {{ cell }}

* ideal output loads
{% for output in outputs %}
Cload_{{ output }} {{ output }} 0 {{ load }}
{% endfor %}

* start in the state: the operating point holds these nodes, then lets go
.ic {{ initial | join(" ") }}
.end
