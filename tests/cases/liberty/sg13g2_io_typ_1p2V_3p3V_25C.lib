library (pad_case) {
 cell (sg13g2_IOPadOut16mA) {
    pin (pad) {
      direction : output;
      max_capacitance : 4.2;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.0392194;
    }
 }
 cell (sg13g2_IOPadTriOut16mA) {
    pin (c2p) {
      capacitance : 0.03;
    }
    pin (pad) {
      direction : output;
      capacitance : 0.24106;
    }
 }
 cell (sg13g2_IOPadTriOut4mA) {
    pin (c2p) {
      capacitance : 0.02;
    }
 }
 cell (sg13g2_IOPadTriOut30mA) {
    pin (pad) {
      capacitance : 0.5;
    }
 }
}
