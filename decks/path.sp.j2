* {{ title }}: timed path from ff1 CLK through ff1 Q to ff2 D
.lib cornerMOSlv.lib {{ models }}
.include {{ netlist }}
.temp {{ temp }}

* supplies
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0

* stimulus: reset, capture 1 on the first clock edge, capture 0 on the second
{% for source in sources %}
V{{ source.node }} {{ source.node }} 0 pwl({{ source.points }})
{% endfor %}

* two flip-flops on one clock, ff1 Q driving ff2 D
{% for instance in instances %}
X{{ instance.name }} {{ instance.nodes | join(" ") }} {{ cell }}
{% endfor %}
.end
