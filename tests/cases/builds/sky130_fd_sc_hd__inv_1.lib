/* ------------------------------------------------------------------ */
/* sky130_fd_sc_hd__inv_1.lib: one written cell for the build check   */
/* ------------------------------------------------------------------ */
/* instateleak_sky130_fd_sc_hd__tt_025C_1v80: written by instateleak from its own ngspice runs of the kit's netlists. */
/* Units, thresholds and the form of the conditions follow the header of sky130_fd_sc_hd__tt_025C_1v80. */
library (instateleak_sky130_fd_sc_hd__tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : tt_025C_1v80;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : balanced_tree;
  }
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  /* cell: sky130_fd_sc_hd__inv_1 */
  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.7536;
    cell_leakage_power : 0.002265;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VPWR;
      value : 0.00331;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VPWR;
      value : 0.00122;
    }
    leakage_current () {
      when : "A";
      pg_current (VPWR) {
        value : 1.5e-09;
      }
      pg_current (VGND) {
        value : -1.5e-09;
      }
      pg_current (VPB) {
        value : 1e-11;
      }
      pg_current (VNB) {
        value : -1e-11;
      }
    }
    leakage_current () {
      when : "!A";
      pg_current (VPWR) {
        value : 6.1e-10;
      }
      pg_current (VGND) {
        value : -6.1e-10;
      }
      pg_current (VPB) {
        value : 2e-11;
      }
      pg_current (VNB) {
        value : -2e-11;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00238;
      rise_capacitance : 0.00231;
      fall_capacitance : 0.00238;
      max_transition : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      cell_rise (delay_2x2) {
        index_1 ("0.01, 0.5");
        index_2 ("0.0005, 0.05");
        values ( \
          "0.0231, 0.4012", \
          "0.0874, 0.4736" \
        );
      }
      rise_transition (delay_2x2) {
        index_1 ("0.01, 0.5");
        index_2 ("0.0005, 0.05");
        values ( \
          "0.0198, 0.5213", \
          "0.1042, 0.5387" \
        );
      }
      cell_fall (delay_2x2) {
        index_1 ("0.01, 0.5");
        index_2 ("0.0005, 0.05");
        values ( \
          "0.0123, 0.2017", \
          "0.0659, 0.2468" \
        );
      }
      fall_transition (delay_2x2) {
        index_1 ("0.01, 0.5");
        index_2 ("0.0005, 0.05");
        values ( \
          "0.0156, 0.3281", \
          "0.0712, 0.3455" \
        );
      }
      }
      internal_power () {
        related_pin : "A";
      rise_power (energy_2x2) {
        index_1 ("0.01, 0.5");
        index_2 ("0.0005, 0.05");
        values ( \
          "0.00312, 0.00347", \
          "0.00455, 0.00489" \
        );
      }
      fall_power (energy_2x2) {
        index_1 ("0.01, 0.5");
        index_2 ("0.0005, 0.05");
        values ( \
          "0.00158, 0.00173", \
          "0.00296, 0.00321" \
        );
      }
      }
    }
  }
  /* end cell: sky130_fd_sc_hd__inv_1 */
}
