library (braces) {
  cell (c1) {
    area : 1.0;
    cell_footprint : "x}y";
    /* a closing } and an opening { in a comment */
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (c2) {
    area : 2.0;
    pin (B) {
      direction : input;
    }
  }
}
