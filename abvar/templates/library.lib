/*
 * {{ name }}: sg13g2_stdcell cells characterised by abvar at {{ corner.name }}
 * ({{ corner.section }}, {{ "%g" | format(corner.vdd) }} V, {{ "%g" | format(corner.temp) }} C{% if corner.extrapolated %}, extrapolated below the kit's fitted range{% endif %}).
 * Generated file: written by abvar.liberty from its own ngspice runs. Do not edit.
{% if origin %}
 * Temperature: {{ origin }}
{% endif %}
 * Netlists: {{ netlists | join(", ") }}
 * Models: cornerMOSlv.lib section {{ corner.section }} of {{ kit }}
{% if sigma %}
 * Sigma tables: local Monte Carlo on cornerMOSlv.lib section {{ sigma.section }}, seeds {{ sigma.seeds[0] }} to {{ sigma.seeds[1] }} ({{ sigma.samples }} samples), made by {{ sigma.command }}
 * Cells with sigma tables: {{ sigma.cells | join(", ") if sigma.cells else "none" }}
{% if sigma.left_out %}
 * Left out for missing the sigma check: {{ sigma.left_out | join(", ") }}
{% endif %}
{% else %}
 * Seeds: none (no Monte Carlo in this library)
{% endif %}
 * Command: {{ command }}
 */
library ({{ name }}) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : {{ "%g" | format(corner.temp) }};
  nom_voltage : {{ "%g" | format(corner.vdd) }};
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : {{ max_transition }};
  operating_conditions ({{ corner.name }}) {
    process : 1;
    temperature : {{ "%g" | format(corner.temp) }};
    voltage : {{ "%g" | format(corner.vdd) }};
  }
  default_operating_conditions : {{ corner.name }};
{% for template in templates %}
  lu_table_template ({{ template.name }}) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{{ template.index_1 }}");
    index_2 ("{{ template.index_2 }}");
  }
  power_lut_template ({{ template.power_name }}) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{{ template.index_1 }}");
    index_2 ("{{ template.index_2 }}");
  }
{% endfor %}
{% for template in sigma_templates %}
  lu_table_template ({{ template.name }}) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{{ template.index_1 }}");
    index_2 ("{{ template.index_2 }}");
  }
{% endfor %}
{% for cell in cells %}

  cell ({{ cell.name }}) {
    area : {{ cell.area }};
    cell_leakage_power : {{ cell.leakage_mean }};
{% for state in cell.leakage %}
    leakage_power () {
      when : "{{ state.when }}";
      value : {{ state.value }};
    }
{% endfor %}
{% for pin in cell.inputs %}
    pin ({{ pin.name }}) {
      direction : input;
      capacitance : {{ pin.capacitance }};
      rise_capacitance : {{ pin.rise }};
      rise_capacitance_range ({{ pin.rise_range }});
      fall_capacitance : {{ pin.fall }};
      fall_capacitance_range ({{ pin.fall_range }});
    }
{% endfor %}
    pin ({{ cell.output }}) {
      direction : output;
      function : "{{ cell.function }}";
      max_capacitance : {{ cell.max_capacitance }};
{% for timing in cell.timings %}
      timing () {
        related_pin : "{{ timing.pin }}";
        timing_sense : {{ timing.sense }};
        timing_type : combinational;
{% if timing.when %}
        when : "{{ timing.when }}";
        sdf_cond : "{{ timing.sdf_cond }}";
{% endif %}
{% for group in ("cell_rise", "rise_transition", "cell_fall", "fall_transition") %}
        {{ group }} ({{ cell.template }}) {
          index_1 ("{{ cell.index_1 }}");
          index_2 ("{{ cell.index_2 }}");
          values ( \
{{ timing[group] }} \
          );
        }
{% endfor %}
{% for ocv in timing.get("ocv", []) %}
        {{ ocv.group }} ({{ timing.ocv_template }}) {
          sigma_type : {{ ocv.sigma_type }};
          index_1 ("{{ timing.ocv_index_1 }}");
          index_2 ("{{ timing.ocv_index_2 }}");
          values ( \
{{ ocv["values"] }} \
          );
        }
{% endfor %}
      }
{% endfor %}
{% for power in cell.powers %}
      internal_power () {
        related_pin : "{{ power.pin }}";
{% for group in ("rise_power", "fall_power") %}
        {{ group }} ({{ cell.power_template }}) {
          index_1 ("{{ cell.index_1 }}");
          index_2 ("{{ cell.index_2 }}");
          values ( \
{{ power[group] }} \
          );
        }
{% endfor %}
      }
{% endfor %}
    }
  }
{% endfor %}
}
