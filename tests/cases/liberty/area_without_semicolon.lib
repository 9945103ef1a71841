library (area_without_semicolon) {
  cell (INV_T) {
area : 0.0729
    pin (A) {
      direction : input;
    }
  }
}
