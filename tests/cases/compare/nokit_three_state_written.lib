/* ------------------------------------------------------------------
   nokit_three_state_written.lib: made-up written einvn and dfxtp, in nW
   ------------------------------------------------------------------ */
library (instateleak_nokit_cells__typ_1p00V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  cell (nokit_einvn) {
    area : 3;
    cell_leakage_power : 0.1095;
    leakage_power () {
      when : "!A&!TE_B";
      related_pg_pin : VDD;
      value : 0.021;
    }
    leakage_power () {
      when : "!A&TE_B";
      related_pg_pin : VDD;
      value : 0.09;
    }
    leakage_power () {
      when : "A&!TE_B";
      related_pg_pin : VDD;
      value : 0.027;
    }
    leakage_power () {
      when : "A&TE_B";
      related_pg_pin : VDD;
      value : 0.3;
    }
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
    }
  }
  cell (nokit_dfxtp) {
    area : 8;
    cell_leakage_power : 0.0109375;
    ff (IQ, IQ_N) {
      clocked_on : "CLK";
      next_state : "D";
    }
    leakage_power () {
      when : "!CLK&!D&!Q";
      related_pg_pin : VDD;
      value : 0.011;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      related_pg_pin : VDD;
      value : 0.012;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      related_pg_pin : VDD;
      value : 0.009;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      related_pg_pin : VDD;
      value : 0.013;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      related_pg_pin : VDD;
      value : 0.0105;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      related_pg_pin : VDD;
      value : 0.008;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      related_pg_pin : VDD;
      value : 0.014;
    }
    leakage_power () {
      when : "CLK&D&Q";
      related_pg_pin : VDD;
      value : 0.01;
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
