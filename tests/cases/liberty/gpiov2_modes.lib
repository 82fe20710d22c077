/* Mode case of the kit bench, made up here in the form of the kit's wrapped gpiov2 views.
   The PAD pin holds three OUT arcs that differ only in their condition: DM = 110 with SLOW
   low (tables 1.x ns), the same with SLOW high (tables 2.x ns) and DM = 011 with SLOW low
   (tables 9.x ns). The first names its pins in another order than the kit's views do. An
   OE_N arc and an OUT power group with the condition of the first arc hold 8.x ns. Each
   table's two rows are equal, so its value at any input transition is that of its row. */
library (gpiov2_modes_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map ("VSS", 0);
  voltage_map ("VCCD", 1.8);
  voltage_map ("VDDIO", 3.3);
  voltage_map ("VSSIO", 0);
  nom_temperature : 25;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (del_2_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.26");
    index_2 ("1, 10");
  }
  cell (sky130_ef_io__gpiov2_pad_wrapped) {
    pin (OUT) {
      direction : input;
      capacitance : 0.005;
    }
    pin (PAD) {
      direction : inout;
      function : "(OUT)";
      three_state : "OE_N";
      capacitance : 1.1;
      internal_power () {
        related_pin : "OUT";
        when : "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
        rise_power (scalar) {
          values ("8.5");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : "three_state_enable";
        timing_sense : "negative_unate";
        when : "( DM[2] & DM[1] & !DM[0] & !SLOW )";
        cell_rise (del_2_2) {
          values ("8.1, 8.2", "8.1, 8.2");
        }
      }
      /* strong arc */
      timing () {
        related_pin : "OUT";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "( !SLOW & DM[1] & DM[2] & !DM[0] & !OE_N )";
        cell_rise (del_2_2) {
          values ("1.1, 1.2", "1.1, 1.2");
        }
        rise_transition (del_2_2) {
          values ("1.3, 1.4", "1.3, 1.4");
        }
        cell_fall (del_2_2) {
          values ("1.5, 1.6", "1.5, 1.6");
        }
        fall_transition (del_2_2) {
          values ("1.7, 1.8", "1.7, 1.8");
        }
      }
      /* end of strong arc */
      /* slow arc */
      timing () {
        related_pin : "OUT";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "( !OE_N & DM[2] & DM[1] & !DM[0] & SLOW )";
        cell_rise (del_2_2) {
          values ("2.1, 2.2", "2.1, 2.2");
        }
        rise_transition (del_2_2) {
          values ("2.3, 2.4", "2.3, 2.4");
        }
        cell_fall (del_2_2) {
          values ("2.5, 2.6", "2.5, 2.6");
        }
        fall_transition (del_2_2) {
          values ("2.7, 2.8", "2.7, 2.8");
        }
      }
      /* end of slow arc */
      timing () {
        related_pin : "OUT";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "( !OE_N & !DM[2] & DM[1] & DM[0] & !SLOW )";
        cell_rise (del_2_2) {
          values ("9.1, 9.2", "9.1, 9.2");
        }
        rise_transition (del_2_2) {
          values ("9.3, 9.4", "9.3, 9.4");
        }
        cell_fall (del_2_2) {
          values ("9.5, 9.6", "9.5, 9.6");
        }
        fall_transition (del_2_2) {
          values ("9.7, 9.8", "9.7, 9.8");
        }
      }
    }
  }
}
