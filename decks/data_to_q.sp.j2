* {{ title }}: latch data to output
{% include "edge.sp.j2" %}
.end
