/* Arc case of the kit bench's Liberty reader, made up here (not the kit's numbers).
   Every entry of every table differs. The slew thresholds are 20% to 80% rising and
   30% to 70% falling with a derate of 0.5, so the bench's stimulus of 100 ps reads the
   tables at 0.6 * 100 / 0.5 = 120 ps rising and 0.4 * 100 / 0.5 = 80 ps falling.
   The pad pin holds an enable arc on c2p_en and an internal_power group on c2p ahead of
   the c2p arc, which the reader must pass over. The tests cut the text between the
   markers "c2p arc" and "end of c2p arc" to make a view without that arc. */
library (kit_arc_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  nom_temperature : 25;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (grid_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.4");
    index_2 ("1, 3, 6, 10");
  }
  cell (kit_grid_pad) {
    pin (c2p) {
      direction : input;
      capacitance : 0.02;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.01;
    }
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.25;
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (grid_3x4) {
          values ("9.1, 9.2, 9.3, 9.4", "9.5, 9.6, 9.7, 9.8", "9.9, 10.0, 10.1, 10.2");
        }
        cell_fall (grid_3x4) {
          values ("8.1, 8.2, 8.3, 8.4", "8.5, 8.6, 8.7, 8.8", "8.9, 9.0, 9.1, 9.2");
        }
        rise_transition (grid_3x4) {
          values ("7.1, 7.2, 7.3, 7.4", "7.5, 7.6, 7.7, 7.8", "7.9, 8.0, 8.1, 8.2");
        }
        fall_transition (grid_3x4) {
          values ("6.1, 6.2, 6.3, 6.4", "6.5, 6.6, 6.7, 6.8", "6.9, 7.0, 7.1, 7.2");
        }
      }
      internal_power () {
        related_pin : "c2p";
        rise_power (grid_3x4) {
          values ("5.1, 5.2, 5.3, 5.4", "5.5, 5.6, 5.7, 5.8", "5.9, 6.0, 6.1, 6.2");
        }
      }
      /* c2p arc */
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (grid_3x4) {
          values ( \
            "1.00, 1.20, 1.50, 2.00", \
            "1.10, 1.35, 1.70, 2.30", \
            "1.40, 1.75, 2.25, 3.10" \
          );
        }
        cell_fall (grid_3x4) {
          values ( \
            "0.90, 1.05, 1.30, 1.70", \
            "0.95, 1.15, 1.45, 1.95", \
            "1.20, 1.50, 1.95, 2.65" \
          );
        }
        rise_transition (grid_3x4) {
          index_1 ("0.05, 0.25, 0.4");
          values ( \
            "0.30, 0.60, 1.10, 1.80", \
            "0.32, 0.63, 1.14, 1.86", \
            "0.40, 0.72, 1.25, 2.00" \
          );
        }
        fall_transition (grid_3x4) {
          values ( \
            "0.25, 0.50, 0.90, 1.50", \
            "0.27, 0.53, 0.95, 1.57", \
            "0.33, 0.61, 1.05, 1.70" \
          );
        }
      }
      /* end of c2p arc */
    }
  }
}
