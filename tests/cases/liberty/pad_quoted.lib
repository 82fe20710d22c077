/* Pad pin case of the Liberty readers, made up here: names in quotes, groups written
   without a space before their parenthesis, a pad pin named in a comment, and a pad pin
   whose capacitance follows a timing group. pin (pad) { capacitance : 9; } */
library ("quoted_case") {
  cell("sg13g2_IOPadInOut4mA") {
    /* pin (pad) { capacitance : 8; } */
    pin("c2p") {
      direction : input;
      capacitance : 0.015;
    }
    pin ( "pad" ) {
      direction : inout;
      rise_capacitance : 0.26;
      timing () {
        related_pin : "c2p";
      }
      capacitance : 0.275;
    }
  }
  cell (sg13g2_IOPadInOut16mA) {
    pin(p2c) {
      direction : output;
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pin (pad) {
      rise_capacitance : 0.4;
    }
    pin (c2p) {
      capacitance : 0.05;
    }
  }
}
