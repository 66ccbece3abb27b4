/* ------------------------------------------------------------------
   nokit_written.lib: made-up written library, in nW
   ------------------------------------------------------------------ */
library (instateleak_nokit_cells__typ_1p00V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  cell (nokit_nand2) {
    area : 1;
    cell_leakage_power : 0.05325;
    leakage_power () {
      when : "!A&!B";
      related_pg_pin : VDD;
      value : 0.012;
    }
    leakage_power () {
      when : "!A&B";
      related_pg_pin : VDD;
      value : 0.018;
    }
    leakage_power () {
      when : "A&!B";
      related_pg_pin : VDD;
      value : 0.033;
    }
    leakage_power () {
      when : "A&B";
      related_pg_pin : VDD;
      value : 0.15;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
  cell (nokit_bufinv) {
    area : 2;
    cell_leakage_power : 0.075;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 0.09;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 0.06;
    }
    pin (A) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "A";
    }
    pin (Q_N) {
      direction : output;
      function : "!A";
    }
  }
}
