library (padrate_typ_1p2V_3p3V_25C) {
  comment : "padrate typ_1p2V_3p3V_25C: every table from padrate's own ngspice runs of the kit netlist, with the kit's device models but dantenna's area and perimeter diodes at tt = 0 in place of 700.9 ns, nested in the generated netlist build/netlist/sg13g2_io.sp, because the kit's value collapses ngspice's time step on hot pad edges, falling input pad edges and the slow corner; the model_correction gate holds the correction to the kit's models within 1 percent or 0.5 ps on delays and slews at the typical corner; em_max_toggle_rate in toggles per ns at 105 C, the higher of the specification's electromigration temperature and the corner's, from each output's cycle limit";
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
  lu_table_template (delay_template_3x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template (delay_template_3x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  em_lut_template (em_template_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  em_lut_template (em_template_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  em_lut_template (em_template_3x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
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
      max_capacitance : 1.18822;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x7) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.001, 0.125, 0.25, 0.5, 1, 3, 10");
          values ( \
            "0.80501, 0.903866, 0.971441, 1.09014, 1.31403, 2.1829, 5.19882", \
            "0.944407, 1.04326, 1.11083, 1.22953, 1.45341, 2.32228, 5.3382", \
            "2.00566, 2.1045, 2.17208, 2.29078, 2.51466, 3.38353, 6.39945" \
          );
        }
        cell_fall (delay_template_3x7) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.001, 0.125, 0.25, 0.5, 1, 3, 10");
          values ( \
            "0.702681, 0.769258, 0.824684, 0.930496, 1.1425, 1.99211, 4.97006", \
            "0.742569, 0.809128, 0.864549, 0.970351, 1.18234, 2.03192, 5.00986", \
            "0.849599, 0.916122, 0.97153, 1.0773, 1.28923, 2.13874, 5.11662" \
          );
        }
        rise_transition (delay_template_3x7) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.001, 0.125, 0.25, 0.5, 1, 3, 10");
          values ( \
            "0.205682, 0.28903, 0.389604, 0.599512, 1.03285, 2.80891, 9.06078", \
            "0.205697, 0.289019, 0.3896, 0.599504, 1.03285, 2.80891, 9.06078", \
            "0.205699, 0.289021, 0.389602, 0.599505, 1.03285, 2.80891, 9.06078" \
          );
        }
        fall_transition (delay_template_3x7) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.001, 0.125, 0.25, 0.5, 1, 3, 10");
          values ( \
            "0.19161, 0.259401, 0.350734, 0.543443, 0.941816, 2.58345, 8.36786", \
            "0.191652, 0.259401, 0.350735, 0.543472, 0.941837, 2.58346, 8.36786", \
            "0.191978, 0.259583, 0.350913, 0.543611, 0.941927, 2.58346, 8.36786" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_template_2x3) {
          index_1 ("0.02, 0.02759");
          index_2 ("1, 1.13, 1.26");
          values ( \
            "0.583366, 0.529439, 0.484639", \
            "0.583421, 0.529485, 0.484677" \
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
      capacitance : 0.109966;
      rise_capacitance : 0.110351;
      fall_capacitance : 0.109581;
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
      max_capacitance : 5.03083;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x8) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.001, 0.25, 0.5, 1, 2, 8, 14, 30");
          values ( \
            "1.28781, 1.36218, 1.42207, 1.51816, 1.66319, 2.19457, 2.58878, 3.5378", \
            "1.42735, 1.50172, 1.56161, 1.6577, 1.80273, 2.33411, 2.72832, 3.67734", \
            "2.48873, 2.5631, 2.623, 2.7191, 2.86413, 3.3955, 3.78971, 4.73874" \
          );
        }
        cell_fall (delay_template_3x8) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.001, 0.25, 0.5, 1, 2, 8, 14, 30");
          values ( \
            "1.28591, 1.3143, 1.3402, 1.3872, 1.47061, 1.86995, 2.20483, 3.04308", \
            "1.32649, 1.35487, 1.38076, 1.42775, 1.51115, 1.91049, 2.24536, 3.08354", \
            "1.43478, 1.46314, 1.48902, 1.536, 1.61938, 2.01872, 2.35366, 3.19167" \
          );
        }
        rise_transition (delay_template_3x8) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.001, 0.25, 0.5, 1, 2, 8, 14, 30");
          values ( \
            "0.187398, 0.27241, 0.342335, 0.452062, 0.617734, 1.32543, 1.98765, 3.80618", \
            "0.187416, 0.272389, 0.342347, 0.452063, 0.617734, 1.32542, 1.98765, 3.80619", \
            "0.187418, 0.272404, 0.342358, 0.452072, 0.61774, 1.32543, 1.98766, 3.80619" \
          );
        }
        fall_transition (delay_template_3x8) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.001, 0.25, 0.5, 1, 2, 8, 14, 30");
          values ( \
            "0.911681, 0.913193, 0.91561, 0.924284, 0.966793, 1.4253, 1.95904, 3.56848", \
            "0.912511, 0.914014, 0.916432, 0.925093, 0.967519, 1.42584, 1.95946, 3.56876", \
            "0.91375, 0.915258, 0.917668, 0.926303, 0.968642, 1.42665, 1.96018, 3.5692" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_template_2x2) {
          index_1 ("0.02, 0.02759");
          index_2 ("2, 2.632");
          values ( \
            "0.597994, 0.597998", \
            "0.598091, 0.598094" \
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
      capacitance : 0.15831;
      rise_capacitance : 0.15843;
      fall_capacitance : 0.158191;
      max_capacitance : 4.5795;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x7) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.15943, 0.263626, 0.368822, 0.579215, 1, 3, 10");
          values ( \
            "1.09606, 1.15025, 1.19149, 1.25572, 1.35168, 1.651, 2.43947", \
            "1.15358, 1.20707, 1.24802, 1.31194, 1.40766, 1.70677, 2.49519", \
            "1.24602, 1.3006, 1.34202, 1.40642, 1.50252, 1.80195, 2.59045" \
          );
        }
        cell_fall (delay_template_3x7) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.15943, 0.263626, 0.368822, 0.579215, 1, 3, 10");
          values ( \
            "1.04254, 1.06438, 1.0839, 1.11882, 1.18006, 1.41542, 2.12273", \
            "1.12107, 1.14264, 1.16201, 1.19676, 1.25785, 1.49316, 2.19844", \
            "1.3996, 1.42137, 1.44086, 1.47574, 1.53694, 1.77229, 2.47913" \
          );
        }
        rise_transition (delay_template_3x7) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.15943, 0.263626, 0.368822, 0.579215, 1, 3, 10");
          values ( \
            "0.165964, 0.217211, 0.25945, 0.327203, 0.434659, 0.855375, 2.34394", \
            "0.164625, 0.215953, 0.258321, 0.326388, 0.434243, 0.855286, 2.34394", \
            "0.166639, 0.217928, 0.260086, 0.327627, 0.434904, 0.855416, 2.34394" \
          );
        }
        fall_transition (delay_template_3x7) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.15943, 0.263626, 0.368822, 0.579215, 1, 3, 10");
          values ( \
            "0.440191, 0.443582, 0.448632, 0.466238, 0.521876, 0.837994, 2.1671", \
            "0.453916, 0.457163, 0.461988, 0.478688, 0.532812, 0.846006, 2.17101", \
            "0.443298, 0.446656, 0.451672, 0.469035, 0.524332, 0.839819, 2.16798" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_3x7) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.15943, 0.263626, 0.368822, 0.579215, 1, 3, 10");
          values ( \
            "1.06316, 1.12763, 1.17318, 1.2412, 1.3396, 1.63991, 2.42736", \
            "1.11871, 1.18319, 1.22874, 1.29675, 1.39515, 1.69546, 2.48291", \
            "1.21577, 1.28025, 1.3258, 1.39381, 1.49221, 1.79252, 2.57997" \
          );
        }
        cell_fall (delay_template_3x7) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.15943, 0.263626, 0.368822, 0.579215, 1, 3, 10");
          values ( \
            "0.827004, 0.868524, 0.89887, 0.946127, 1.01899, 1.27264, 2.03052", \
            "0.875427, 0.916945, 0.947291, 0.99455, 1.06741, 1.32106, 2.07894", \
            "0.949425, 0.99094, 1.02128, 1.06854, 1.1414, 1.39505, 2.15292" \
          );
        }
        rise_transition (delay_template_3x7) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.15943, 0.263626, 0.368822, 0.579215, 1, 3, 10");
          values ( \
            "0.208255, 0.247786, 0.284069, 0.345853, 0.448639, 0.864553, 2.35118", \
            "0.208317, 0.247768, 0.284092, 0.345845, 0.448653, 0.864544, 2.35118", \
            "0.208311, 0.247767, 0.284115, 0.345822, 0.448642, 0.864553, 2.35118" \
          );
        }
        fall_transition (delay_template_3x7) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.15943, 0.263626, 0.368822, 0.579215, 1, 3, 10");
          values ( \
            "0.131247, 0.161611, 0.189373, 0.238674, 0.32672, 0.716515, 2.12258", \
            "0.131262, 0.161601, 0.189355, 0.238686, 0.326725, 0.716512, 2.12258", \
            "0.131174, 0.161514, 0.189365, 0.23868, 0.326705, 0.716502, 2.12257" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        when : "c2p_en";
        em_max_toggle_rate (em_template_3x2) {
          index_1 ("0.02, 0.02349, 0.02759");
          index_2 ("1, 1.26");
          values ( \
            "1.01427, 1.01428", \
            "1.01427, 1.01428", \
            "1.01426, 1.01427" \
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
      capacitance : 0.233696;
      rise_capacitance : 0.23407;
      fall_capacitance : 0.233321;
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
