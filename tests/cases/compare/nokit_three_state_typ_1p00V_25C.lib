/* ------------------------------------------------------------------
   nokit_three_state_typ_1p00V_25C.lib: made-up shipped einvn and dfxtp, in pW
   ------------------------------------------------------------------ */
library ("nokit_cells_typ_1p00V_25C") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  cell ("nokit_dfxtp") {
    area : 8.0;
    cell_leakage_power : 10;
    leakage_power () {
      value : 10;
      when : "D&!CLK&!Q";
    }
    leakage_power () {
      value : 10;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 10;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 10;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 10;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 10;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 10;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 10;
      when : "CLK&D&Q";
    }
    pin ("CLK") {
      direction : "input";
    }
    pin ("D") {
      direction : "input";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
  cell ("nokit_einvn") {
    area : 3.0;
    cell_leakage_power : 25;
    leakage_power () {
      value : 20;
      when : "!A&!TE_B&Z";
    }
    leakage_power () {
      value : 30;
      when : "A&!TE_B&!Z";
    }
    pin ("A") {
      direction : "input";
    }
    pin ("TE_B") {
      direction : "input";
    }
    pin ("Z") {
      direction : "output";
      function : "!(A)";
      three_state : "TE_B";
    }
  }
}
