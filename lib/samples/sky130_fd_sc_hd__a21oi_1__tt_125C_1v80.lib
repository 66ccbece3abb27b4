/* instateleak_sky130_fd_sc_hd__tt_125C_1v80: written by instateleak from its own ngspice runs of the kit's netlists. */
/* Units, thresholds and the form of the conditions follow the header of sky130_fd_sc_hd__tt_100C_1v80. */
library (instateleak_sky130_fd_sc_hd__tt_125C_1v80) {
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
  nom_temperature : 125;
  default_operating_conditions : tt_125C_1v80;
  operating_conditions (tt_125C_1v80) {
    process : 1;
    voltage : 1.8;
    temperature : 125;
    tree_type : balanced_tree;
  }
  voltage_map (VSS, 0);
  voltage_map (KAPWR, 1.8);
  voltage_map (LOWLVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  voltage_map (VPWRIN, 1.8);
  /* cell: sky130_fd_sc_hd__a21oi_1 */
  cell (sky130_fd_sc_hd__a21oi_1) {
    area : 5.0048;
    cell_leakage_power : 0.0647819;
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
      when : "!A1&!A2&!B1";
      related_pg_pin : VPWR;
      value : 0.050139;
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      related_pg_pin : VPWR;
      value : 0.0623658;
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      related_pg_pin : VPWR;
      value : 0.0892873;
    }
    leakage_power () {
      when : "!A1&A2&B1";
      related_pg_pin : VPWR;
      value : 0.0623656;
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      related_pg_pin : VPWR;
      value : 0.08015;
    }
    leakage_power () {
      when : "A1&!A2&B1";
      related_pg_pin : VPWR;
      value : 0.0623656;
    }
    leakage_power () {
      when : "A1&A2&!B1";
      related_pg_pin : VPWR;
      value : 0.0928976;
    }
    leakage_power () {
      when : "A1&A2&B1";
      related_pg_pin : VPWR;
      value : 0.0186841;
    }
    leakage_current () {
      when : "!A1&!A2&!B1";
      pg_current (VPWR) {
        value : 2.78549e-08;
      }
      pg_current (VGND) {
        value : -2.77963e-08;
      }
      pg_current (VPB) {
        value : 1.52656e-13;
      }
      pg_current (VNB) {
        value : -5.85922e-11;
      }
    }
    leakage_current () {
      when : "!A1&!A2&B1";
      pg_current (VPWR) {
        value : 3.31365e-08;
      }
      pg_current (VGND) {
        value : -3.46475e-08;
      }
      pg_current (VPB) {
        value : 1.51118e-09;
      }
      pg_current (VNB) {
        value : -4.29514e-17;
      }
    }
    leakage_current () {
      when : "!A1&A2&!B1";
      pg_current (VPWR) {
        value : 4.96039e-08;
      }
      pg_current (VGND) {
        value : -4.95471e-08;
      }
      pg_current (VPB) {
        value : 1.66533e-13;
      }
      pg_current (VNB) {
        value : -5.68232e-11;
      }
    }
    leakage_current () {
      when : "!A1&A2&B1";
      pg_current (VPWR) {
        value : 3.31364e-08;
      }
      pg_current (VGND) {
        value : -3.46475e-08;
      }
      pg_current (VPB) {
        value : 1.51116e-09;
      }
      pg_current (VNB) {
        value : -2.86618e-17;
      }
    }
    leakage_current () {
      when : "A1&!A2&!B1";
      pg_current (VPWR) {
        value : 4.45277e-08;
      }
      pg_current (VGND) {
        value : -4.44624e-08;
      }
      pg_current (VPB) {
        value : 3.46945e-14;
      }
      pg_current (VNB) {
        value : -6.53128e-11;
      }
    }
    leakage_current () {
      when : "A1&!A2&B1";
      pg_current (VPWR) {
        value : 3.31364e-08;
      }
      pg_current (VGND) {
        value : -3.46475e-08;
      }
      pg_current (VPB) {
        value : 1.51118e-09;
      }
      pg_current (VNB) {
        value : -5.73225e-17;
      }
    }
    leakage_current () {
      when : "A1&A2&!B1";
      pg_current (VPWR) {
        value : 5.1365e-08;
      }
      pg_current (VGND) {
        value : -5.16097e-08;
      }
      pg_current (VPB) {
        value : 2.4479e-10;
      }
      pg_current (VNB) {
        value : -1.28078e-16;
      }
    }
    leakage_current () {
      when : "A1&A2&B1";
      pg_current (VPWR) {
        value : 8.84927e-09;
      }
      pg_current (VGND) {
        value : -1.038e-08;
      }
      pg_current (VPB) {
        value : 1.53081e-09;
      }
      pg_current (VNB) {
        value : -8.58663e-18;
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00187797;
      rise_capacitance : 0.00187797;
      fall_capacitance : 0.00187582;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00196708;
      rise_capacitance : 0.00196708;
      fall_capacitance : 0.00187562;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00204959;
      rise_capacitance : 0.00204959;
      fall_capacitance : 0.00172835;
    }
    pin (Y) {
      direction : output;
      function : "!(B1|(A1&A2))";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
  /* end cell: sky130_fd_sc_hd__a21oi_1 */
}
