/* Made-up aged tables of the same inverter, refined at 20 ps */
library (aged_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (INVx1_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid) {
          index_1 ("10, 20, 40");
          index_2 ("1, 4");
          values ( \
            "12, 23", \
            "50, 60", \
            "18, 50" \
          );
        }
        rise_transition (grid) {
          index_1 ("10, 20, 40");
          index_2 ("1, 4");
          values ( \
            "6, 16.1", \
            "9, 21", \
            "12.1, 28" \
          );
        }
        cell_fall (grid) {
          index_1 ("10, 20, 40");
          index_2 ("1, 4");
          values ( \
            "7, 15.6", \
            "10.5, 22", \
            "12.6, 27" \
          );
        }
        fall_transition (grid) {
          index_1 ("10, 20, 40");
          index_2 ("1, 4");
          values ( \
            "4.2, 8.91", \
            "5.5, 13", \
            "7.14, 18.54" \
          );
        }
      }
    }
  }
}
