library (bad) {
  cell (x) {
    area : 1 2;
  }
}
