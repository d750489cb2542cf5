* stress bench for {{ cell }}
* Each input steps through the phases that write the stored state, then takes
* the vector's value, which holds until the end of the run.
.lib cornerMOSlv.lib {{ models }}
.include {{ netlist }}
.temp {{ temp }}

.param vdd={{ vdd }}
{% for pin in pins %}
.param{% for phase in pin.phases %} {{ phase.parameter }}=0{% endfor %}
{% endfor %}

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* inputs, one level per phase with short edges between them
{% for pin in pins %}
V{{ pin.name }} {{ pin.net }} vss PWL({% for point in pin.points %} {{ point.time }} {{ '{' }}{{ point.parameter }}*vdd{{ '}' }}{% endfor %} )
{% endfor %}

* cell under test, outputs left open
XDUT {{ ports | join(' ') }} {{ cell }}
.end
