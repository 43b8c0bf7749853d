/* Test library for OpenSTA's reading of a table outside its indices: nine unequal values */
library (extrapolation) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  nom_voltage : 3.3;
  nom_temperature : 25;
  nom_process : 1;
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4");
    index_2 ("10, 20, 50");
  }
  cell (driver) {
    area : 1;
    pin (a) { direction : input; capacitance : 0.001; }
    pin (y) {
      direction : output;
      function : "a";
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        cell_rise (grid) { values ("1, 2, 4", "3, 7, 8", "6, 9, 15"); }
        rise_transition (grid) { values ("1, 2, 4", "3, 7, 8", "6, 9, 15"); }
        cell_fall (grid) { values ("1, 2, 4", "3, 7, 8", "6, 9, 15"); }
        fall_transition (grid) { values ("1, 2, 4", "3, 7, 8", "6, 9, 15"); }
      }
    }
  }
}
