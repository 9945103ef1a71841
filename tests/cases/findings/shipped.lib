/* Made-up shipped tables for the findings tests, on a coarser grid than ours */
library (shipped_test) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);

  lu_table_template (grid_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 2, 4");
  }

  cell (INV_T) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.62;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid_2x3) {
          values ( \
            "8.0, 11.0, 17.0", \
            "12.0, 15.0, 21.0" \
          );
        }
        rise_transition (grid_2x3) {
          values ( \
            "6.2, 9.6, 16.4", \
            "9.1, 12.3, 19.5" \
          );
        }
        cell_fall (grid_2x3) {
          values ( \
            "6.1, 8.9, 14.2", \
            "0.6, 4.0, 9.7" \
          );
        }
        fall_transition (grid_2x3) {
          values ( \
            "5.4, 8.2, 13.9", \
            "7.8, 10.6, 16.3" \
          );
        }
      }
    }
  }
}
