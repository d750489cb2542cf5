* {{ title }}: input charge over one edge
{% include "edge.sp.j2" %}
.end
