* {{ title }}
.lib cornerMOSlv.lib {{ models }}
.include {{ netlist }}
.temp {{ temp }}
.options {{ tolerances }}

* supplies
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0

* inputs: a prologue that writes the start state through the pins; each
* trial alters every source to add its timed edges
{% for source in sources %}
V{{ source.pin }} {{ source.pin }} 0 pwl({{ source.points }})
{% endfor %}

* cell under test
Xdut {{ ports | join(" ") }} {{ cell }}

* ideal output loads
{% for output in outputs %}
Cload_{{ output }} {{ output }} 0 {{ load }}
{% endfor %}
.end
