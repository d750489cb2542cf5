* {{ title }}: asynchronous set or clear to output
{% include "edge.sp.j2" %}
.end
