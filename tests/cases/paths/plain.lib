library (made_up) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (cml_buf) {
    pin (Y) {
      timing () {
        related_pin : "A";
      }
    }
  }
}
