/* Made-up fresh tables of one inverter for the ageing report tests */
library (fresh_case) {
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
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ( \
            "10, 20", \
            "16, 40" \
          );
        }
        rise_transition (grid) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ( \
            "5, 14", \
            "11, 25" \
          );
        }
        cell_fall (grid) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ( \
            "8, 15", \
            "12, 30" \
          );
        }
        fall_transition (grid) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ( \
            "4, 9", \
            "7, 18" \
          );
        }
      }
    }
  }
}
