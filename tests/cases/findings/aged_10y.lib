/* Made-up tables after 10 years of stress for the findings tests, refined at 20 ps */
library (aged_test) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);

  lu_table_template (grid_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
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
        cell_rise (grid_3x3) {
          values ( \
            "8.7, 11.4, 18.1", \
            "12.9, 15.8, 22.3", \
            "13.15, 15.5, 22.7" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "6.9, 9.9, 17.6", \
            "8.4, 11.6, 19.0", \
            "9.8, 13.3, 19.6" \
          );
        }
        cell_fall (grid_3x3) {
          values ( \
            "6.6, 9.3, 15.1", \
            "3.9, 7.5, 12.9", \
            "1.2, 5.1, 10.3" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "6.0, 8.6, 14.9", \
            "7.1, 9.9, 15.9", \
            "8.9, 11.15, 17.75" \
          );
        }
      }
    }
  }
}
