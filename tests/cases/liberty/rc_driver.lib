/* Hand case of the kit bench (DR16), made up here, not taken from the kit.
   The cell kit_rc_driver is the stand-in driver of tests/cases/kit/rc_driver.sp: a switch
   onto 50 ohm up and 100 ohm down into the load C, so at every load the tables hold
   cell_rise = 50 C ln 2, rise_transition = 50 C ln 9, cell_fall = 100 C ln 2 and
   fall_transition = 100 C ln 9 (at 4 pF: 0.138629, 0.439445, 0.277259, 0.87889 ns).
   Those are the values at the bench's input transition of 0.08 ns, between the rows of
   0.02 ns (0.8 times the value) and 0.14 ns (1.2 times), so a bench that reads the table
   at another transition sees an error. The last row, 0.5 ns, is 1.5 times the value. */
library (kit_rc_driver_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (rc_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.14, 0.5");
    index_2 ("1, 2, 4, 7, 10");
  }
  cell (kit_rc_driver) {
    pin (c2p) {
      direction : input;
      capacitance : 0.01;
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (rc_template) {
          values ( \
            "0.0277259, 0.0554518, 0.110904, 0.194081, 0.277259", \
            "0.0415888, 0.0831777, 0.166355, 0.291122, 0.415888", \
            "0.051986, 0.103972, 0.207944, 0.363902, 0.51986" \
          );
        }
        rise_transition (rc_template) {
          values ( \
            "0.087889, 0.175778, 0.351556, 0.615223, 0.87889", \
            "0.131833, 0.263667, 0.527334, 0.922834, 1.31833", \
            "0.164792, 0.329584, 0.659167, 1.15354, 1.64792" \
          );
        }
        cell_fall (rc_template) {
          values ( \
            "0.0554518, 0.110904, 0.221807, 0.388162, 0.554518", \
            "0.0831777, 0.166355, 0.332711, 0.582244, 0.831777", \
            "0.103972, 0.207944, 0.415888, 0.727805, 1.03972" \
          );
        }
        fall_transition (rc_template) {
          values ( \
            "0.175778, 0.351556, 0.703112, 1.23045, 1.75778", \
            "0.263667, 0.527334, 1.05467, 1.84567, 2.63667", \
            "0.329584, 0.659167, 1.31833, 2.30709, 3.29584" \
          );
        }
      }
    }
  }
}
