library (bad) {
  cell (x) {
    area : 1;
    pin (A) {
      direction : input;
  }
}
