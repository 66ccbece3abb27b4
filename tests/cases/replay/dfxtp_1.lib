/* ------------------------------------------------------------------
   dfxtp_1.lib: one written flip-flop for the replay tests
   ------------------------------------------------------------------ */
/* Generated, not edited. Written by
     instateleak run --kit sky130_fd_sc_hd --corner tt --temp 25 --cells CELLS.txt --descriptions DESC.toml --out DIR
   where CELLS.txt names sky130_fd_sc_hd__dfxtp_1 and DESC.toml is cells/sky130_fd_sc_hd.toml with a grid for
   it (slews 0.01, 0.5 and 1.5 ns, loads 0.0005, 0.02 and 0.15 pF, drive 3000 ohm, weakest 5000 ohm). */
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
  voltage_map (VSS, 0);
  voltage_map (KAPWR, 1.8);
  voltage_map (LOWLVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  voltage_map (VPWRIN, 1.8);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (delay_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  power_lut_template (energy_9x11) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template (delay_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  power_lut_template (energy_10x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template (delay_12x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  power_lut_template (energy_12x12) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template (constraint_5x5) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  lu_table_template (pulse_5) {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5");
  }
  /* cell: sky130_fd_sc_hd__dfxtp_1 */
  cell (sky130_fd_sc_hd__dfxtp_1) {
    area : 20.0192;
    cell_leakage_power : 0.0155166;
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
      when : "!CLK&!D&!Q";
      related_pg_pin : VPWR;
      value : 0.0167716;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      related_pg_pin : VPWR;
      value : 0.0127043;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      related_pg_pin : VPWR;
      value : 0.0184059;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      related_pg_pin : VPWR;
      value : 0.0141836;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      related_pg_pin : VPWR;
      value : 0.0126061;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      related_pg_pin : VPWR;
      value : 0.0103823;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      related_pg_pin : VPWR;
      value : 0.0207287;
    }
    leakage_power () {
      when : "CLK&D&Q";
      related_pg_pin : VPWR;
      value : 0.0183501;
    }
    leakage_current () {
      when : "!CLK&!D&!Q";
      pg_current (VPWR) {
        value : 2.75797e-10;
      }
      pg_current (VGND) {
        value : -9.23517e-09;
      }
      pg_current (VPB) {
        value : 9.04177e-09;
      }
      pg_current (VNB) {
        value : -8.29348e-11;
      }
    }
    leakage_current () {
      when : "!CLK&!D&Q";
      pg_current (VPWR) {
        value : 3.86331e-10;
      }
      pg_current (VGND) {
        value : -6.92831e-09;
      }
      pg_current (VPB) {
        value : 6.67159e-09;
      }
      pg_current (VNB) {
        value : -1.29579e-10;
      }
    }
    leakage_current () {
      when : "!CLK&D&!Q";
      pg_current (VPWR) {
        value : 3.57894e-10;
      }
      pg_current (VGND) {
        value : -1.01786e-08;
      }
      pg_current (VPB) {
        value : 9.86759e-09;
      }
      pg_current (VNB) {
        value : -4.74117e-11;
      }
    }
    leakage_current () {
      when : "!CLK&D&Q";
      pg_current (VPWR) {
        value : 3.82435e-10;
      }
      pg_current (VGND) {
        value : -7.78577e-09;
      }
      pg_current (VPB) {
        value : 7.49734e-09;
      }
      pg_current (VNB) {
        value : -9.39976e-11;
      }
    }
    leakage_current () {
      when : "CLK&!D&!Q";
      pg_current (VPWR) {
        value : 3.06348e-10;
      }
      pg_current (VGND) {
        value : -6.90956e-09;
      }
      pg_current (VPB) {
        value : 6.69705e-09;
      }
      pg_current (VNB) {
        value : -9.39404e-11;
      }
    }
    leakage_current () {
      when : "CLK&!D&Q";
      pg_current (VPWR) {
        value : 4.46328e-10;
      }
      pg_current (VGND) {
        value : -5.66133e-09;
      }
      pg_current (VPB) {
        value : 5.32159e-09;
      }
      pg_current (VNB) {
        value : -1.06643e-10;
      }
    }
    leakage_current () {
      when : "CLK&D&!Q";
      pg_current (VPWR) {
        value : 2.97893e-10;
      }
      pg_current (VGND) {
        value : -1.14455e-08;
      }
      pg_current (VPB) {
        value : 1.1218e-08;
      }
      pg_current (VNB) {
        value : -7.03479e-11;
      }
    }
    leakage_current () {
      when : "CLK&D&Q";
      pg_current (VPWR) {
        value : 3.5189e-10;
      }
      pg_current (VGND) {
        value : -1.01114e-08;
      }
      pg_current (VPB) {
        value : 9.84259e-09;
      }
      pg_current (VNB) {
        value : -8.2992e-11;
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00123745;
      rise_capacitance : 0.00123745;
      fall_capacitance : 0.00112735;
      clock : true;
      max_transition : 1.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_5) {
          index_1 ("0.01, 0.0349964, 0.122474, 0.428616, 1.5");
          values ("0.0994792, 0.100104, 0.204124, 0.71436, 2.5");
        }
        fall_constraint (pulse_5) {
          index_1 ("0.01, 0.0349964, 0.122474, 0.428616, 1.5");
          values ("0.0926042, 0.101042, 0.204124, 0.71436, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00108446;
      rise_capacitance : 0.00108446;
      fall_capacitance : 0.000985114;
      max_transition : 1.5;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_5x5) {
          index_1 ("0.01, 0.0349964, 0.122474, 0.428616, 1.5");
          index_2 ("0.01, 0.0349964, 0.122474, 0.428616, 1.5");
          values ( \
            "-0.02125, -0.03, -0.0528125, -0.086875, -0.0934375", \
            "-0.015625, -0.0253125, -0.0478125, -0.0803125, -0.0871875", \
            "-0.006875, -0.015625, -0.0384375, -0.06875, -0.0753125", \
            "-0.0028125, -0.0109375, -0.0321875, -0.0615625, -0.0684375", \
            "-0.04375, -0.0509375, -0.070625, -0.0996875, -0.10625" \
          );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.01, 0.0349964, 0.122474, 0.428616, 1.5");
          index_2 ("0.01, 0.0349964, 0.122474, 0.428616, 1.5");
          values ( \
            "-0.0434375, -0.0540625, -0.095, -0.21375, -0.46625", \
            "-0.0353125, -0.0453125, -0.0871875, -0.206875, -0.46375", \
            "-0.015625, -0.0265625, -0.0671875, -0.18875, -0.453125", \
            "0.01625, 0.0046875, -0.0371875, -0.156562, -0.427812", \
            "0.03, 0.01875, -0.02375, -0.141875, -0.4175" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_5x5) {
          index_1 ("0.01, 0.0349964, 0.122474, 0.428616, 1.5");
          index_2 ("0.01, 0.0349964, 0.122474, 0.428616, 1.5");
          values ( \
            "0.03375, 0.0428125, 0.0671875, 0.11125, 0.14125", \
            "0.0265625, 0.0346875, 0.0603125, 0.1025, 0.130937", \
            "0.015625, 0.0240625, 0.048125, 0.0846875, 0.1075", \
            "0.008125, 0.01625, 0.0378125, 0.0709375, 0.0871875", \
            "0.0428125, 0.05, 0.07, 0.10125, 0.113437" \
          );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.01, 0.0349964, 0.122474, 0.428616, 1.5");
          index_2 ("0.01, 0.0349964, 0.122474, 0.428616, 1.5");
          values ( \
            "0.0809375, 0.0915625, 0.131875, 0.26, 0.544375", \
            "0.070625, 0.0809375, 0.121562, 0.250312, 0.534687", \
            "0.0496875, 0.0596875, 0.100937, 0.229063, 0.51375", \
            "0.0175, 0.0278125, 0.0690625, 0.194687, 0.482812", \
            "0.0025, 0.013125, 0.0553125, 0.1775, 0.466563" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.15;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
      cell_rise (delay_3x3) {
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.0005, 0.02, 0.15");
        values ( \
          "0.16775, 0.316245, 1.27554", \
          "0.254249, 0.403078, 1.3619", \
          "0.28706, 0.43584, 1.3941" \
        );
      }
      rise_transition (delay_3x3) {
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.0005, 0.02, 0.15");
        values ( \
          "0.0147031, 0.216594, 1.57988", \
          "0.0147143, 0.216601, 1.57989", \
          "0.0147575, 0.216604, 1.57988" \
        );
      }
      cell_fall (delay_3x3) {
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.0005, 0.02, 0.15");
        values ( \
          "0.150188, 0.223779, 0.643568", \
          "0.23174, 0.305664, 0.725823", \
          "0.254258, 0.328107, 0.747016" \
        );
      }
      fall_transition (delay_3x3) {
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.0005, 0.02, 0.15");
        values ( \
          "0.0108572, 0.0897056, 0.637398", \
          "0.0108587, 0.0897139, 0.637333", \
          "0.0108537, 0.0897026, 0.637416" \
        );
      }
      }
      internal_power () {
        related_pin : "CLK";
      rise_power (energy_3x3) {
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.0005, 0.02, 0.15");
        values ( \
          "0.0182738, 0.0191428, 0.0194918", \
          "0.0176244, 0.0183779, 0.0188595", \
          "0.0186599, 0.0194186, 0.01924" \
        );
      }
      fall_power (energy_3x3) {
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.0005, 0.02, 0.15");
        values ( \
          "0.0201632, 0.0210386, 0.0210674", \
          "0.0198339, 0.0206, 0.0209796", \
          "0.021102, 0.0218793, 0.0221167" \
        );
      }
      }
    }
  }
  /* end cell: sky130_fd_sc_hd__dfxtp_1 */
}
