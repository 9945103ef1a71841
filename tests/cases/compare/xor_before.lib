/* XOR2xp5 in the before build of the compare tests, made-up tables */
library (compare_before) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (ecsm_template_3) {
    variable_1 : normalized_voltage;
    index_1 ("0.1, 0.5, 0.9");
  }
  cell (XOR2xp5_ASAP7_75t_R) {
    area : 0.08748;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_grid) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "0.5, 2, 4", \
            "6, 8, 11", \
            "12, 15, 20" \
          );
        }
        rise_transition (delay_grid) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "3, 5, 9", \
            "4, 6, 10", \
            "6, 8, 12" \
          );
          ecsm_waveform_set (ecsm_template_3) {
            index_1 ("0.1, 0.5, 0.9");
            values ( \
              "2, 12, 22", \
              "3, 13, 23", \
              "5, 15, 25", \
              "3, 13, 23", \
              "4, 14, 24", \
              "6, 16, 26", \
              "5, 15, 25", \
              "6, 16, 26", \
              "8, 18, 28" \
            );
          }
        }
        cell_fall (delay_grid) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "1, 3.5, 5.5", \
            "7, 9.5, 12.5", \
            "13, 16.5, 21.5" \
          );
        }
        fall_transition (delay_grid) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "2.5, 4.5, 8.5", \
            "3.5, 5.5, 9.5", \
            "5.5, 7.5, 11.5" \
          );
          ecsm_waveform_set (ecsm_template_3) {
            index_1 ("0.1, 0.5, 0.9");
            values ( \
              "2.25, 12.25, 22.25", \
              "3.25, 13.25, 23.25", \
              "5.25, 15.25, 25.25", \
              "3.25, 13.25, 23.25", \
              "4.25, 14.25, 24.25", \
              "6.25, 16.25, 26.25", \
              "5.25, 15.25, 25.25", \
              "6.25, 16.25, 26.25", \
              "8.25, 18.25, 28.25" \
            );
          }
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_grid) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "1.5, 3, 5", \
            "7, 9, 12", \
            "13, 16, 21" \
          );
        }
        rise_transition (delay_grid) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "3.2, 5.2, 9.2", \
            "4.2, 6.2, 10.2", \
            "6.2, 8.2, 12.2" \
          );
          ecsm_waveform_set (ecsm_template_3) {
            index_1 ("0.1, 0.5, 0.9");
            values ( \
              "2.5, 12.5, 22.5", \
              "3.5, 13.5, 23.5", \
              "5.5, 15.5, 25.5", \
              "3.5, 13.5, 23.5", \
              "4.5, 14.5, 24.5", \
              "6.5, 16.5, 26.5", \
              "5.5, 15.5, 25.5", \
              "6.5, 16.5, 26.5", \
              "8.5, 18.5, 28.5" \
            );
          }
        }
        cell_fall (delay_grid) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "2, 4.5, 6.5", \
            "8, 10.5, 13.5", \
            "14, 17.5, 22.5" \
          );
        }
        fall_transition (delay_grid) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "2.7, 4.7, 8.7", \
            "3.7, 5.7, 9.7", \
            "5.7, 7.7, 11.7" \
          );
          ecsm_waveform_set (ecsm_template_3) {
            index_1 ("0.1, 0.5, 0.9");
            values ( \
              "2.75, 12.75, 22.75", \
              "3.75, 13.75, 23.75", \
              "5.75, 15.75, 25.75", \
              "3.75, 13.75, 23.75", \
              "4.75, 14.75, 24.75", \
              "6.75, 16.75, 26.75", \
              "5.75, 15.75, 25.75", \
              "6.75, 16.75, 26.75", \
              "8.75, 18.75, 28.75" \
            );
          }
        }
      }
    }
  }
}
