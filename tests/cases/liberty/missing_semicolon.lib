library (missing_semicolon) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff)
  cell (INV_T) {
    area : 0.05;
  }
}
