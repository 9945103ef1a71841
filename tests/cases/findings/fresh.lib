/* Made-up fresh tables for the findings tests, refined at 20 ps */
library (fresh_test) {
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
            "8.46, 10.7, 17.5", \
            "10.3, 13.1, 19.4", \
            "12.65, 14.6, 21.9" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "6.53, 9.4, 16.9", \
            "7.7, 10.9, 18.1", \
            "9.35, 12.7, 18.8" \
          );
        }
        cell_fall (grid_3x3) {
          values ( \
            "6.35, 8.75, 14.6", \
            "3.4, 6.8, 12.1", \
            "0.81, 4.45, 9.1" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "5.61, 8.05, 14.3", \
            "6.6, 9.3, 15.2", \
            "8.15, 10.5, 16.9" \
          );
        }
      }
    }
  }
}
