library ({{ name }}) {
{% if comment %}
  comment : {{ comment }};
{% endif %}
  delay_model : table_lookup;
  time_unit : "{{ header.time_unit }}";
  voltage_unit : "{{ header.voltage_unit }}";
  current_unit : "{{ header.current_unit }}";
  pulling_resistance_unit : "{{ header.pulling_resistance_unit }}";
  leakage_power_unit : "{{ header.leakage_power_unit }}";
  capacitive_load_unit ({{ header.capacitive_load_unit[0] | number }},{{ header.capacitive_load_unit[1] }});
{% for supply, volts in header.voltage_map.items() %}
  voltage_map ({{ supply }}, {{ volts | number }});
{% endfor %}
  input_threshold_pct_rise : {{ header.input_threshold_pct_rise | number }};
  input_threshold_pct_fall : {{ header.input_threshold_pct_fall | number }};
  output_threshold_pct_rise : {{ header.output_threshold_pct_rise | number }};
  output_threshold_pct_fall : {{ header.output_threshold_pct_fall | number }};
  slew_lower_threshold_pct_rise : {{ header.slew_lower_threshold_pct_rise | number }};
  slew_lower_threshold_pct_fall : {{ header.slew_lower_threshold_pct_fall | number }};
  slew_upper_threshold_pct_rise : {{ header.slew_upper_threshold_pct_rise | number }};
  slew_upper_threshold_pct_fall : {{ header.slew_upper_threshold_pct_fall | number }};
  slew_derate_from_library : {{ header.slew_derate_from_library | number }};
  nom_process : {{ header.nom_process | number }};
  nom_temperature : {{ header.nom_temperature | number }};
  nom_voltage : {{ header.nom_voltage | number }};
  operating_conditions ({{ header.operating_conditions.name }}) {
    process : {{ header.operating_conditions.process | number }};
    temperature : {{ header.operating_conditions.temperature | number }};
    voltage : {{ header.operating_conditions.voltage | number }};
  }
  default_operating_conditions : {{ header.operating_conditions.name }};
  default_max_transition : {{ header.default_max_transition | number }};
{% for label, levels in input_voltage.items() %}
  input_voltage ({{ label }}) {
{% for level, volts in levels.items() %}
    {{ level }} : {{ volts | number }};
{% endfor %}
  }
{% endfor %}
{% for label, levels in output_voltage.items() %}
  output_voltage ({{ label }}) {
{% for level, volts in levels.items() %}
    {{ level }} : {{ volts | number }};
{% endfor %}
  }
{% endfor %}
{% for template in templates %}
  lu_table_template ({{ template.name }}) {
    variable_1 : {{ template.variables[0] }};
    variable_2 : {{ template.variables[1] }};
    index_1 ("{{ template.index_1 }}");
    index_2 ("{{ template.index_2 }}");
  }
{% endfor %}
{% for template in em_templates %}
  em_lut_template ({{ template.name }}) {
    variable_1 : {{ template.variables[0] }};
    variable_2 : {{ template.variables[1] }};
    index_1 ("{{ template.index_1 }}");
    index_2 ("{{ template.index_2 }}");
  }
{% endfor %}
{% for cell in cells %}

  cell ({{ cell.name }}) {
{% if cell.area is not none %}
    area : {{ cell.area }};
{% endif %}
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
{% for pg_pin, pg_type, voltage_name in cell.pg_pins %}
    pg_pin ({{ pg_pin }}) {
      pg_type : {{ pg_type }};
      voltage_name : "{{ voltage_name }}";
    }
{% endfor %}
{% for pin in cell.pins %}
    pin ({{ pin.name }}) {
{% for attribute, value in pin.attributes %}
      {{ attribute }} : {{ value }};
{% endfor %}
{% for timing in pin.timing %}
      timing () {
{% for attribute, value in timing.attributes %}
        {{ attribute }} : {{ value }};
{% endfor %}
{% for table in timing.tables %}
        {{ table.name }} ({{ table.template }}) {
          index_1 ("{{ table.index_1 }}");
          index_2 ("{{ table.index_2 }}");
          values ( \
{% for row in table.rows %}
            "{{ row }}"{{ "," if not loop.last else "" }} \
{% endfor %}
          );
        }
{% endfor %}
      }
{% endfor %}
{% for group in pin.electromigration %}
      electromigration () {
{% for attribute, value in group.attributes %}
        {{ attribute }} : {{ value }};
{% endfor %}
        em_max_toggle_rate ({{ group.table.template }}) {
          index_1 ("{{ group.table.index_1 }}");
          index_2 ("{{ group.table.index_2 }}");
          values ( \
{% for row in group.table.rows %}
            "{{ row }}"{{ "," if not loop.last else "" }} \
{% endfor %}
          );
        }
      }
{% endfor %}
    }
{% endfor %}
  }
{% endfor %}
}
