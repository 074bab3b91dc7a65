* {{ name }}, written by the wurx templates from {{ source }}
{% for cell in cells %}

.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
* net roles: {{ roles(cell) }}
{% for device in cell.devices %}
{{ line(device) }}
{% endfor %}
.ends {{ cell.name }}
{% endfor %}
