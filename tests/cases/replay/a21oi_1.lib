/* ------------------------------------------------------------------
   a21oi_1.lib: one written cell for the replay's reading tests
   ------------------------------------------------------------------ */
library (instateleak_sky130_fd_sc_hd__tt_125C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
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
      max_transition : 1.5;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00196708;
      rise_capacitance : 0.00196708;
      fall_capacitance : 0.00187562;
      max_transition : 1.5;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00204959;
      rise_capacitance : 0.00204959;
      fall_capacitance : 0.00172835;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!(B1|(A1&A2))";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.118466;
    }
  }
  /* end cell: sky130_fd_sc_hd__a21oi_1 */
}
