library (missing_semicolon_inline) {
  time_unit : "1ps";
  cell (INV_T) {
    area : 0.05 pin (A) {
      direction : input;
    }
  }
}
