library (extra_brace) {
  time_unit : "1ps";
  cell (INV_T) {
    area : 0.05;
  }
  }
}
