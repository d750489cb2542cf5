* {{ title }}: clock to output
{% include "edge.sp.j2" %}
.end
