{{ comment }}
library ({{ library }}) {
{{ header }}cell ({{ cell.name }}) {
area : {{ cell.area }};
{% for name, value in cell.attributes %}
{{ name }} : {{ value }};
{% endfor %}
cell_leakage_power : {{ cell.leakage }};
{% for state in cell.leakage_states %}
leakage_power () {value : {{ state.value }}; when : "{{ state.when }}";}
{% endfor %}
pg_pin (VDD) {
voltage_name : VDD;
pg_type : primary_power;
}
pg_pin (VSS) {
voltage_name : VSS;
pg_type : primary_ground;
}
{% if cell.storage %}
{{ cell.storage.kind }} ({{ cell.storage.variables | join(",") }}) {
{% for name, value in cell.storage.attributes %}
{{ name }} : "{{ value }}";
{% endfor %}
}
{% endif %}
{% for pin in cell.pins %}
pin ({{ pin.name }}) {
direction : {{ pin.direction }};
related_power_pin : VDD;
related_ground_pin : VSS;
{% for name, value in pin.attributes %}
{{ name }} : {{ value }};
{% endfor %}
{% for timing in pin.timings %}
timing () {
related_pin : "{{ timing.related_pin }}";
{% if timing.timing_sense %}
timing_sense : {{ timing.timing_sense }};
{% endif %}
timing_type : {{ timing.timing_type }};
{% if timing.when %}
when : "{{ timing.when }}";
{% endif %}
{% if timing.sdf_cond %}
sdf_cond : "{{ timing.sdf_cond }}";
{% endif %}
{% for table in timing.tables %}
{{ table.name }} ({{ table.template }}) {
{% if table.index_1 %}
index_1 ("{{ table.index_1 }}");
{% endif %}
{% if table.index_2 %}
index_2 ("{{ table.index_2 }}");
{% endif %}
values ({{ table.rows }});
}
{% endfor %}
}
{% endfor %}
{% for group in pin.powers %}
internal_power () {
{% if group.related_pin %}
related_pin : "{{ group.related_pin }}";
{% endif %}
{% if group.when %}
when : "{{ group.when }}";
{% endif %}
{% for table in group.tables %}
{{ table.name }} ({{ table.template }}) {
{% if table.index_1 %}
index_1 ("{{ table.index_1 }}");
{% endif %}
{% if table.index_2 %}
index_2 ("{{ table.index_2 }}");
{% endif %}
values ({{ table.rows }});
}
{% endfor %}
}
{% endfor %}
}
{% endfor %}
}
}
