/* Pad pin case of the Liberty readers, made up here (not the kit's numbers). Both readers,
   ::sovita::flow::libertyCapacitance and benches/kit.py, must find the pad pin after
   another pin of its cell, and fail where the pad pin gives no capacitance, where a cell
   has no pad pin, and where the view has no such cell, rather than take the next one's. */
library (pad_case) {
 cell (sg13g2_IOPadOut16mA) {
    pin (pad) {
      direction : output;
      max_capacitance : 3.5;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.0125;
    }
 }
 cell (sg13g2_IOPadTriOut16mA) {
    pin (c2p) {
      capacitance : 0.03;
    }
    pin (pad) {
      direction : output;
      capacitance : 0.3125;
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
