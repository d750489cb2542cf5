* {{ title }}: supply current of a settled state
.lib cornerMOSlv.lib {{ models }}
.include {{ netlist }}
.temp {{ temp }}

* supplies
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0

* inputs held at the vector
{% for source in sources %}
V{{ source.pin }} {{ source.pin }} 0 {{ source.level }}
{% endfor %}

* cell under test, outputs open
Xdut {{ ports | join(" ") }} {{ cell }}

* start each storage loop on the side of the state, since a bistable loop
* settles to either side and a transient leaves slow stack nodes unsettled
{% for node in nodesets %}
.nodeset v({{ node.name }})={{ node.level }}
{% endfor %}
.end
