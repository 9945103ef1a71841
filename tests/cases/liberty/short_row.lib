library (short_row) {
  time_unit : "1ps";
  cell (INV_T) {
    area : 0.05;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 2, 4");
          values ( \
            "5.1, 7.3, 11.9", \
            "8.2, 10.4" \
          );
        }
      }
    }
  }
}
