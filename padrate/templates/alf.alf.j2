{% macro model(table, pad) %}
{{ pad }}HEADER {
{% for axis in table.header %}
{{ pad }}  {{ axis.keyword }} {
{% if axis.pin is not none %}
{{ pad }}    PIN = {{ axis.pin }};
{% endif %}
{% if axis.extrapolated is not none %}
{{ pad }}    // {{ axis.extrapolated }}
{% endif %}
{% for line in axis.table %}
{{ pad }}    {{ line }}
{% endfor %}
{{ pad }}  }
{% endfor %}
{{ pad }}}
{{ pad }}TABLE {
{% for row in table.rows %}
{{ pad }}  {{ row }}
{% endfor %}
{{ pad }}}
{%- endmacro %}
{% if comment %}
// {{ comment }}

{% endif %}
LIBRARY {{ name }} {
{% for keyword, unit, label in units %}
  {{ keyword }} { UNIT = {{ unit }}; } // {{ label }}
{% endfor %}
{% for cell in cells %}

  CELL {{ cell.name }} {
{% for pin in cell.pins %}
    PIN {{ pin.name }} { DIRECTION = {{ pin.direction }}; PINTYPE = {{ pin.pin_type }}; }
{% endfor %}
{% for vector in cell.vectors %}

    VECTOR {{ vector.notation }} {
{% if vector.note %}
      // {{ vector.note }}
{% endif %}
{% for current in vector.currents %}
      CURRENT {{ current.name }} {
        PIN = {{ current.pin }};
        MEASUREMENT = {{ current.measurement }};
{% if current.frequency is not none %}
        FREQUENCY = {{ current.frequency }};
{% endif %}
{{ model(current, "        ") }}
      }
{% endfor %}
{% if vector.limit is not none %}
      LIMIT {
        FREQUENCY {
          MAX {
{{ model(vector.limit, "            ") }}
          }
        }
      }
{% endif %}
    }
{% endfor %}
  }
{% endfor %}
}
