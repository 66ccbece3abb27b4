/* ------------------------------------------------------------------
   nokit_cells_typ_1p00V_25C.lib: made-up shipped library, in pW
   ------------------------------------------------------------------ */
library ("nokit_cells_typ_1p00V_25C") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  cell ("nokit_bufinv") {
    area : 2.0;
    cell_leakage_power : 75;
    leakage_power () {
      value : 50;
      when : "A&Q&!Q_N";
    }
    leakage_power () {
      value : 100;
      when : "!A&!Q&Q_N";
    }
    pin ("A") {
      direction : "input";
    }
    pin ("Q") {
      direction : "output";
      function : "A";
    }
    pin ("Q_N") {
      direction : "output";
    }
  }
  cell ("nokit_nand2") {
    area : 1.0;
    cell_leakage_power : 25;
    leakage_power () {
      value : 10;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 20;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 30;
      when : "A*!B*Y";
    }
    leakage_power () {
      value : 40;
      when : "A&B&!Y";
    }
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
    }
  }
  cell ("nokit_spare") {
    /* a brace in a comment } is no end of the cell */
    area : 1.0;
    cell_footprint : "spare}";
  }
}
