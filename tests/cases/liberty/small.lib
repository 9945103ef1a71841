/* Two made-up cells for the reader tests */
library (small_test) {
  /* units */
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);

  /* thresholds, rise and fall differ on purpose */
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 15;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 85;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions ("PVT_0P7V_25C") {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;

  lu_table_template (grid_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 2, 4");
  }
  lu_table_template (waveform_template_name) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0, 1000");
    index_2 ("0, 1, 2");
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "ramp:rise";
    index_1 ("10, 40");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 6.25, 12.5", \
      "0, 25, 50" \
    );
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "ramp:fall";
    index_1 ("10, 40");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 6.25, 12.5", \
      "0, 25, 50" \
    );
  }
  normalized_driver_waveform (waveform_template_name) {
    index_1 ("10, 40");
    index_2 ("0, 0.5, 1");
    values ("0, 6.25, 12.5", "0, 25, 50");
  }

  cell (NAND2_T) {
    area : 0.0875;
    leakage_power () {
      value : 12.5;
      when : "A B";
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      max_capacitance : 4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 2, 4");
          values ( \
            "5.1, 7.3, 11.9", \
            "8.2, 10.4, 15.6" \
          );
        }
        rise_transition (grid_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 2, 4");
          values ("6.1, 9.7, 17.3", "9.9, 12.8, 20.2");
        }
        cell_fall (grid_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 2, 4");
          values ("4.4, 6.2, 9.8", "7.5, 9.1, 13.3");
        }
        fall_transition (grid_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 2, 4");
          values ("5.3, 8.1, 14.4", "8.6, 11.2, 17.9");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (grid_2x3) {
          values ("5.6, 7.9, 12.6", "8.8, 11.1, 16.4");
        }
        cell_fall (grid_2x3) {
          values ("4.9, 6.8, 10.5", "8.1, 9.7, 14.2");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.61;
      max_transition : 40;
    }
    pin (B) {
      direction : input;
      capacitance : 0.64;
      max_transition : 40;
    }
  }

  cell ("XOR2_T") {
    area : 0.13122;
    pin (A) {
      direction : input;
      capacitance : 0.92;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (grid_2x3) {
          values ("9.5, 12.25, 17.75", "13.5, 16.5, 22.5");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (grid_2x3) {
          values ("9.75, 12.5, 18", "14, 17, 23");
        }
        cell_fall (grid_2x3) {
          values ("8.5, 11, 16.5", "12.5, 15, 21");
        }
      }
    }
  }
}
