library (unbalanced) {
  time_unit : "1ps";
  cell (INV_T) {
    area : 0.05;
    pin (A) {
      direction : input;
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
