library (padrate_typ_1p2V_3p3V_25C) {
  comment : "padrate typ_1p2V_3p3V_25C: every table from padrate's own ngspice runs of the kit netlist";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  voltage_map (GND, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_io_typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_io_typ_1p2V_3p3V_25C;
  default_max_transition : 1.2;
  input_voltage (pad) {
    vih : 3.3;
    vil : 0;
    vimax : 3.3;
    vimin : 0;
  }
  input_voltage (core) {
    vih : 1.2;
    vil : 0;
    vimax : 1.2;
    vimin : 0;
  }
  output_voltage (pad) {
    voh : 3.3;
    vol : 0;
    vomax : 3.3;
    vomin : 0;
  }
  output_voltage (core) {
    voh : 1.2;
    vol : 0;
    vomax : 1.2;
    vomin : 0;
  }
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (delay_template_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3, 4");
  }

  cell (sg13g2_IOPadOut4mA) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      output_voltage : "pad";
      max_capacitance : 1.18805;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 3, 10");
          values ( \
            "1.31409, 2.18301, 5.19949", \
            "1.45348, 2.3224, 5.33888", \
            "2.51473, 3.38365, 6.40011" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 3, 10");
          values ( \
            "1.14602, 1.99801, 4.97828", \
            "1.18583, 2.0378, 5.01807", \
            "1.2927, 2.1446, 5.12485" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 3, 10");
          values ( \
            "1.03301, 2.80903, 9.06038", \
            "1.033, 2.80903, 9.06038", \
            "1.033, 2.80903, 9.06038" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 3, 10");
          values ( \
            "0.945561, 2.58895, 8.37019", \
            "0.945582, 2.58896, 8.37023", \
            "0.945659, 2.58903, 8.37029" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      is_pad : false;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : "core";
      capacitance : 0.0381915;
      rise_capacitance : 0.0396424;
      fall_capacitance : 0.0367405;
      max_transition : 2.5;
    }
  }

  cell (sg13g2_IOPadIn) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (p2c) {
      direction : output;
      is_pad : false;
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      output_voltage : "core";
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      input_voltage : "pad";
      capacitance : 0.110221;
      rise_capacitance : 0.110604;
      fall_capacitance : 0.109838;
      max_transition : 3.5;
    }
  }

  cell (sg13g2_IOPadOut30mA) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      output_voltage : "pad";
      max_capacitance : 5.0058;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x4) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("2, 8, 14, 30");
          values ( \
            "1.66321, 2.19462, 2.58881, 3.53786", \
            "1.80276, 2.33413, 2.72835, 3.67741", \
            "2.86416, 3.39561, 3.78975, 4.7388" \
          );
        }
        cell_fall (delay_template_3x4) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("2, 8, 14, 30");
          values ( \
            "1.47357, 1.87357, 2.20901, 3.0489", \
            "1.51402, 1.91402, 2.24946, 3.08926", \
            "1.62203, 2.02229, 2.35757, 3.19706" \
          );
        }
        rise_transition (delay_template_3x4) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("2, 8, 14, 30");
          values ( \
            "0.617723, 1.32541, 1.98766, 3.80617", \
            "0.617723, 1.32541, 1.98766, 3.80617", \
            "0.617729, 1.32542, 1.98766, 3.80617" \
          );
        }
        fall_transition (delay_template_3x4) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("2, 8, 14, 30");
          values ( \
            "0.967826, 1.42774, 1.96252, 3.57284", \
            "0.968544, 1.42827, 1.96295, 3.57312", \
            "0.969659, 1.42945, 1.96365, 3.57335" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      is_pad : false;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : "core";
      capacitance : 0.0381918;
      rise_capacitance : 0.039638;
      fall_capacitance : 0.0367456;
      max_transition : 2.5;
    }
  }

  cell (sg13g2_IOPadTriOut16mA) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      output_voltage : "pad";
      capacitance : 0.158481;
      rise_capacitance : 0.1586;
      fall_capacitance : 0.158362;
      max_capacitance : 4.5795;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 3, 10");
          values ( \
            "1.35166, 1.65101, 2.43949", \
            "1.40764, 1.70678, 2.49521", \
            "1.5025, 1.80196, 2.59047" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 3, 10");
          values ( \
            "1.1821, 1.41778, 2.12712", \
            "1.25982, 1.49552, 2.20283", \
            "1.53896, 1.77473, 2.48353" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 3, 10");
          values ( \
            "0.434632, 0.85536, 2.34393", \
            "0.434215, 0.855272, 2.34393", \
            "0.434877, 0.85541, 2.34394" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 3, 10");
          values ( \
            "0.523235, 0.840031, 2.1713", \
            "0.533982, 0.848056, 2.17521", \
            "0.525578, 0.841947, 2.17209" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 3, 10");
          values ( \
            "1.33957, 1.63989, 2.42735", \
            "1.39512, 1.69544, 2.4829", \
            "1.49218, 1.7925, 2.57965" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 3, 10");
          values ( \
            "1.02025, 1.27455, 2.03483", \
            "1.06867, 1.32296, 2.08325", \
            "1.14269, 1.39696, 2.15722" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 3, 10");
          values ( \
            "0.448622, 0.864553, 2.35118", \
            "0.448637, 0.864544, 2.35118", \
            "0.448626, 0.864553, 2.35114" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 3, 10");
          values ( \
            "0.328279, 0.718805, 2.12722", \
            "0.32826, 0.718807, 2.12722", \
            "0.32827, 0.718783, 2.1272" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      is_pad : false;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : "core";
      capacitance : 0.0331603;
      rise_capacitance : 0.0331709;
      fall_capacitance : 0.0331496;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      is_pad : false;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : "core";
      capacitance : 0.0271896;
      rise_capacitance : 0.0269102;
      fall_capacitance : 0.027469;
      max_transition : 2.5;
    }
  }

  cell (sg13g2_IOPadInOut30mA) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      input_voltage : "pad";
      output_voltage : "pad";
      capacitance : 0.233951;
      rise_capacitance : 0.234324;
      fall_capacitance : 0.233578;
    }
    pin (p2c) {
      direction : output;
      is_pad : false;
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      output_voltage : "core";
    }
    pin (c2p) {
      direction : input;
      is_pad : false;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : "core";
      capacitance : 0.0331603;
      rise_capacitance : 0.0331709;
      fall_capacitance : 0.0331496;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      is_pad : false;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : "core";
      capacitance : 0.0271896;
      rise_capacitance : 0.0269102;
      fall_capacitance : 0.027469;
      max_transition : 2.5;
    }
  }
}
