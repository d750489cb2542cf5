* {{ title }}: input toggling while every output holds
{% include "edge.sp.j2" %}
.end
