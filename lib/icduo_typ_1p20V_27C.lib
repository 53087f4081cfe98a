/* icduo_typ_1p20V_27C: icduo cells at the typical corner, mos_tt of cornerMOSlv.lib, 1.20 V, 27 C

   Written by make lib (python3 -m icduo.measure.char) from ngspice runs of the netlists
   in build/extracted. Run the command again rather than editing this file.

   Input edges are straight ramps. Delays run between 50% crossings and slews between the
   20% and 80% crossings. Every output carries the table's load, and the other outputs of
   the cell carry the same load. A table whose condition allows more than one side state
   holds the slowest of them at each point.

   Internal energy of an arc is the energy that VDD delivers from the input edge until the
   cell settles, less the standing current over that time and less C VDD^2 for every loaded
   output that rises. Where one edge switches two outputs, each keeps half. The internal
   energy of a clock pin is that of an edge at which no output switches, and the energy of
   an output arc on the same clock edge does not hold it again.

   Leakage is the power that VDD delivers in a static state, from a DC operating point with
   gmin at 1e-15 S. cell_leakage_power is the mean of the states listed. A state that holds
   an output by charge alone has no operating point and is not listed.
*/

library (icduo_typ_1p20V_27C) {
  comment : "icduo dual-rail precharge cells for IHP SG13G2";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  operating_conditions (icduo_typ_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : icduo_typ_1p20V_27C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.15, 0.4");
    index_2 ("0.01, 0.05, 0.15");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.15, 0.4");
    index_2 ("0.01, 0.05, 0.15");
  }
  lu_table_template (delay_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_4x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4");
    index_2 ("0.002, 0.01, 0.04");
  }
  lu_table_template (delay_5x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
    index_2 ("0.002, 0.006, 0.015, 0.04");
  }
  power_lut_template (energy_5x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
    index_2 ("0.002, 0.006, 0.015, 0.04");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.15, 0.4");
  }
  power_lut_template (energy_4) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.06, 0.15, 0.4");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
  }
  cell (dnor_x1) {
    area : 9.072;
    cell_leakage_power : 29.8555;
    leakage_power () {
      value : 15.2252;
      when : "!PRE&!IN&!DIS";
    }
    leakage_power () {
      value : 28.8589;
      when : "!PRE&IN&!DIS";
    }
    leakage_power () {
      value : 28.8589;
      when : "!PRE&!IN&DIS";
    }
    leakage_power () {
      value : 28.0876;
      when : "!PRE&IN&DIS";
    }
    leakage_power () {
      value : 35.986;
      when : "PRE&IN&!DIS";
    }
    leakage_power () {
      value : 35.986;
      when : "PRE&!IN&DIS";
    }
    leakage_power () {
      value : 35.986;
      when : "PRE&IN&DIS";
    }
    pin (IN) {
      direction : "input";
      capacitance : 0.00162092;
      max_transition : 0.4;
      timing () {
        related_pin : "PRE";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("-0.07");
        }
      }
    }
    pin (PRE) {
      direction : "input";
      clock : true;
      capacitance : 0.00251405;
      max_transition : 0.4;
      min_pulse_width_low : 0.221;
    }
    pin (DIS) {
      direction : "input";
      clock : true;
      capacitance : 0.00165362;
      max_transition : 0.4;
    }
    pin (OUT) {
      direction : "output";
      function : "!(PRE&(IN|DIS))";
      max_capacitance : 0.04;
      timing () {
        related_pin : "PRE";
        timing_type : falling_edge;
        cell_rise (delay_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.0454333, 0.0668333, 0.113533, 0.241733", \
            "0.0581333, 0.0794333, 0.126333, 0.254733", \
            "0.0877333, 0.110133, 0.156833, 0.285233", \
            "0.127233, 0.160733, 0.214533, 0.342733", \
            "0.160233, 0.203933, 0.274433, 0.409433" \
          );
        }
        rise_transition (delay_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.039, 0.0688, 0.1355, 0.3198", \
            "0.0393, 0.0688, 0.1355, 0.3198", \
            "0.051, 0.0747, 0.1358, 0.3198", \
            "0.0788, 0.1027, 0.1517, 0.3201", \
            "0.1044, 0.1356, 0.1843, 0.3316" \
          );
        }
      }
      timing () {
        related_pin : "PRE";
        when : "IN";
        timing_type : rising_edge;
        cell_fall (delay_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.03403, 0.05049, 0.08724, 0.18889", \
            "0.04583, 0.06244, 0.09927, 0.20103", \
            "0.0660267, 0.0871167, 0.125267, 0.227257", \
            "0.09036, 0.120033, 0.169453, 0.274873", \
            "0.1077, 0.146833, 0.209503, 0.329333" \
          );
        }
        fall_transition (delay_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.02201, 0.04379, 0.09271, 0.2281", \
            "0.02319, 0.04388, 0.09276, 0.22813", \
            "0.03289, 0.05085, 0.09463, 0.2281", \
            "0.04968, 0.07196, 0.11117, 0.23135", \
            "0.07035, 0.09527, 0.13728, 0.24606" \
          );
        }
      }
      timing () {
        related_pin : "DIS";
        timing_type : rising_edge;
        cell_fall (delay_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.02865, 0.04522, 0.08207, 0.18385", \
            "0.04077, 0.05724, 0.094, 0.19573", \
            "0.0601867, 0.0839167, 0.122067, 0.223627", \
            "0.0793533, 0.116483, 0.170973, 0.275973", \
            "0.0896433, 0.139903, 0.212223, 0.336553" \
          );
        }
        fall_transition (delay_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.02189, 0.04373, 0.09268, 0.2281", \
            "0.02477, 0.04416, 0.09272, 0.22812", \
            "0.03904, 0.05555, 0.09578, 0.22812", \
            "0.06239, 0.08413, 0.11974, 0.23249", \
            "0.08597, 0.11321, 0.15551, 0.25315" \
          );
        }
      }
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.02857, 0.04514, 0.08199, 0.18376", \
            "0.04067, 0.05714, 0.09392, 0.19562", \
            "0.0600767, 0.0838067, 0.121977, 0.223537", \
            "0.0791333, 0.116313, 0.170853, 0.275893", \
            "0.0893733, 0.139743, 0.212103, 0.336453" \
          );
        }
        fall_transition (delay_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.02188, 0.04376, 0.09273, 0.22811", \
            "0.02475, 0.04422, 0.09271, 0.22809", \
            "0.03906, 0.05552, 0.09584, 0.22811", \
            "0.06247, 0.08415, 0.11977, 0.23251", \
            "0.08617, 0.11334, 0.15554, 0.25327" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE";
        rise_power (energy_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.00614065, 0.00617666, 0.00621933, 0.00625153", \
            "0.00603338, 0.0060759, 0.00614376, 0.00620794", \
            "0.00600753, 0.0060152, 0.00606106, 0.00613943", \
            "0.00614766, 0.00610328, 0.00607787, 0.00610568", \
            "0.00638883, 0.00630124, 0.00620476, 0.00614923" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE";
        when : "IN";
        fall_power (energy_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "-0.000252097, -0.00021555, -0.000192996, -0.000180482", \
            "-0.000313493, -0.000261487, -0.000219833, -0.000192477", \
            "-0.000356321, -0.000315018, -0.000262987, -0.000215683", \
            "-0.000333447, -0.000314319, -0.000285406, -0.000237688", \
            "-0.00023626, -0.000235512, -0.000248537, -0.000230231" \
          );
        }
      }
      internal_power () {
        related_pin : "DIS";
        fall_power (energy_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.000429514, 0.000419996, 0.00041346, 0.000409007", \
            "0.000429671, 0.000419966, 0.000413245, 0.000408902", \
            "0.000429781, 0.000419756, 0.000413138, 0.000408792", \
            "0.000429592, 0.000420085, 0.000413128, 0.000408915", \
            "0.000429872, 0.000420473, 0.00041373, 0.00040899" \
          );
        }
      }
      internal_power () {
        related_pin : "IN";
        fall_power (energy_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.000441637, 0.000432137, 0.000425579, 0.000421157", \
            "0.000441838, 0.000432098, 0.000425525, 0.000421023", \
            "0.000441912, 0.000431987, 0.000425382, 0.000420928", \
            "0.00044173, 0.000432233, 0.000425307, 0.000421059", \
            "0.000442031, 0.000432648, 0.000426005, 0.00042114" \
          );
        }
      }
    }
  }
  cell (nsddl_ph) {
    area : 54.432;
    cell_leakage_power : 575.073;
    leakage_power () {
      value : 564.692;
      when : "!CLK&!RESET_B";
    }
    leakage_power () {
      value : 592.57;
      when : "CLK&!RESET_B";
    }
    leakage_power () {
      value : 624.48;
      when : "!CLK&RESET_B&!PRE";
    }
    leakage_power () {
      value : 596.299;
      when : "CLK&RESET_B&!PRE";
    }
    leakage_power () {
      value : 522.651;
      when : "!CLK&RESET_B&PRE";
    }
    leakage_power () {
      value : 549.749;
      when : "CLK&RESET_B&PRE";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00185761;
      max_transition : 0.4;
      internal_power () {
        fall_power (energy_3) {
          index_1 ("0.02, 0.15, 0.4");
          values ( \
            "0.0219643, 0.0218213, 0.0219837" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0029438;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.095");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.1");
        }
      }
    }
    pin (PRE) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.15;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.28851, 0.3428, 0.47088", \
            "0.345527, 0.399797, 0.527877", \
            "0.430683, 0.484973, 0.613033" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.04145, 0.108, 0.29106", \
            "0.04141, 0.10806, 0.29103", \
            "0.04149, 0.10812, 0.29103" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.320933, 0.408633, 0.619933", \
            "0.379367, 0.467067, 0.678367", \
            "0.4674, 0.5551, 0.7663" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0539, 0.1648, 0.4504", \
            "0.0539, 0.1648, 0.4504", \
            "0.0539, 0.1647, 0.4505" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.327133, 0.414833, 0.625533", \
            "0.3803, 0.468, 0.6787", \
            "0.446567, 0.534367, 0.744967" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0564, 0.1671, 0.4539", \
            "0.0565, 0.167, 0.454", \
            "0.0564, 0.1671, 0.4539" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0265125, 0.0268474, 0.0271435", \
            "0.0262846, 0.0266155, 0.0269087", \
            "0.0264054, 0.0267354, 0.0270217" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0190829, 0.0195834, 0.0199174", \
            "0.0189801, 0.0194792, 0.0198148", \
            "0.0190324, 0.0195191, 0.0198699" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0169293, 0.0172713, 0.0175753", \
            "0.0168399, 0.0171821, 0.0174852", \
            "0.0168899, 0.017231, 0.0175347" \
          );
        }
      }
    }
    pin (DIS) {
      direction : "output";
      function : "IQ&!CLK";
      max_capacitance : 0.15;
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.198437, 0.258237, 0.387737", \
            "0.254127, 0.313927, 0.443437", \
            "0.339067, 0.399067, 0.528567" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.04423, 0.1117, 0.29287", \
            "0.04429, 0.11172, 0.2928", \
            "0.0448, 0.1119, 0.293" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.163333, 0.224933, 0.366433", \
            "0.221467, 0.283067, 0.424567", \
            "0.3098, 0.3714, 0.5129" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0393, 0.1111, 0.3019", \
            "0.0393, 0.1111, 0.3019", \
            "0.0398, 0.1112, 0.3019" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.442333, 0.640233, 1.07033", \
            "0.4956, 0.6934, 1.1235", \
            "0.561867, 0.759667, 1.18987" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0388, 0.1126, 0.3025", \
            "0.0389, 0.1125, 0.3025", \
            "0.0388, 0.1125, 0.3025" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0111644, 0.0114794, 0.0117482", \
            "0.0110565, 0.0113679, 0.0116375", \
            "0.0109424, 0.0112276, 0.0115151" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0190829, 0.0195834, 0.0199174", \
            "0.0189801, 0.0194792, 0.0198148", \
            "0.0190324, 0.0195191, 0.0198699" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0169293, 0.0172713, 0.0175753", \
            "0.0168399, 0.0171821, 0.0174852", \
            "0.0168899, 0.017231, 0.0175347" \
          );
        }
      }
    }
  }
  cell (owddl_and2) {
    area : 19.9584;
    cell_leakage_power : 235.936;
    leakage_power () {
      value : 262.946;
      when : "!AT&!AF&!BT&!BF";
    }
    leakage_power () {
      value : 258.231;
      when : "!AT&!AF&BT&!BF";
    }
    leakage_power () {
      value : 210.097;
      when : "!AT&!AF&!BT&BF";
    }
    leakage_power () {
      value : 256.714;
      when : "AT&!AF&!BT&!BF";
    }
    leakage_power () {
      value : 285.443;
      when : "AT&!AF&BT&!BF";
    }
    leakage_power () {
      value : 203.866;
      when : "AT&!AF&!BT&BF";
    }
    leakage_power () {
      value : 236.253;
      when : "!AT&AF&!BT&!BF";
    }
    leakage_power () {
      value : 231.538;
      when : "!AT&AF&BT&!BF";
    }
    leakage_power () {
      value : 178.338;
      when : "!AT&AF&!BT&BF";
    }
    pin (AT) {
      direction : "input";
      capacitance : 0.00263377;
      max_transition : 0.4;
    }
    pin (AF) {
      direction : "input";
      capacitance : 0.00252253;
      max_transition : 0.4;
    }
    pin (BT) {
      direction : "input";
      capacitance : 0.00255046;
      max_transition : 0.4;
    }
    pin (BF) {
      direction : "input";
      capacitance : 0.00239026;
      max_transition : 0.4;
    }
    pin (YT) {
      direction : "output";
      function : "AT&BT";
      max_capacitance : 0.04;
      timing () {
        related_pin : "AT";
        when : "BT";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.07293, 0.09829, 0.17859", \
            "0.0879567, 0.113227, 0.193577", \
            "0.121287, 0.147057, 0.227367", \
            "0.180683, 0.210093, 0.291623" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02354, 0.05158, 0.16319", \
            "0.02359, 0.05169, 0.16322", \
            "0.02609, 0.05272, 0.16328", \
            "0.03593, 0.05934, 0.16558" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0514867, 0.0708767, 0.134047", \
            "0.0680767, 0.0874967, 0.150797", \
            "0.0968867, 0.117607, 0.181227", \
            "0.139887, 0.164427, 0.229507" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.01628, 0.03758, 0.12069", \
            "0.0165, 0.03765, 0.12067", \
            "0.02019, 0.03979, 0.12097", \
            "0.02957, 0.04689, 0.12371" \
          );
        }
      }
      timing () {
        related_pin : "BT";
        when : "AT";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.07712, 0.10251, 0.1828", \
            "0.0914767, 0.116777, 0.197067", \
            "0.121667, 0.147387, 0.227767", \
            "0.178713, 0.207773, 0.289623" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02357, 0.05163, 0.16324", \
            "0.02357, 0.05163, 0.16323", \
            "0.02535, 0.0524, 0.16324", \
            "0.0329, 0.05815, 0.16523" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0547967, 0.0744167, 0.137827", \
            "0.0715967, 0.0912267, 0.154757", \
            "0.102567, 0.123237, 0.187017", \
            "0.150387, 0.174567, 0.239717" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.01666, 0.03789, 0.12089", \
            "0.01679, 0.03794, 0.12086", \
            "0.01987, 0.03969, 0.12117", \
            "0.02873, 0.04629, 0.12366" \
          );
        }
      }
      internal_power () {
        related_pin : "AT";
        when : "BT";
        rise_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00372812, 0.00393537, 0.00411273", \
            "0.00358476, 0.00375668, 0.00394388", \
            "0.00359402, 0.00370611, 0.00389475", \
            "0.00407697, 0.00409707, 0.00423783" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00783914, 0.00805222, 0.00814356", \
            "0.007628, 0.00783285, 0.00797535", \
            "0.00759216, 0.00775758, 0.00794176", \
            "0.00805159, 0.00812796, 0.00829681" \
          );
        }
      }
      internal_power () {
        related_pin : "BT";
        when : "AT";
        rise_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00368828, 0.00389925, 0.00407625", \
            "0.00354411, 0.0037304, 0.00391316", \
            "0.00345943, 0.00359499, 0.00378867", \
            "0.00370459, 0.00375879, 0.00392343" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00883323, 0.00904335, 0.00914196", \
            "0.00865734, 0.00885441, 0.00899629", \
            "0.00861823, 0.0087783, 0.00895596", \
            "0.00905694, 0.00912932, 0.00929324" \
          );
        }
      }
    }
    pin (YF) {
      direction : "output";
      function : "AF|BF";
      max_capacitance : 0.04;
      timing () {
        related_pin : "AF";
        when : "!BF";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0598433, 0.0831733, 0.162613", \
            "0.07722, 0.10042, 0.179947", \
            "0.11311, 0.136917, 0.21636", \
            "0.176397, 0.204387, 0.284387" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02009, 0.04864, 0.16185", \
            "0.02015, 0.04869, 0.16186", \
            "0.02329, 0.04977, 0.16185", \
            "0.0339, 0.05671, 0.1635" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0734167, 0.09634, 0.161907", \
            "0.0872, 0.11004, 0.17568", \
            "0.116047, 0.1398, 0.2058", \
            "0.1602, 0.18724, 0.25553" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02182, 0.04328, 0.12407", \
            "0.02189, 0.04332, 0.12404", \
            "0.02479, 0.04507, 0.12441", \
            "0.03421, 0.05233, 0.12861" \
          );
        }
      }
      timing () {
        related_pin : "BF";
        when : "!AF";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0652433, 0.08884, 0.16854", \
            "0.08286, 0.106357, 0.186137", \
            "0.120997, 0.144747, 0.22449", \
            "0.191587, 0.219063, 0.299137" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02077, 0.04909, 0.16208", \
            "0.02082, 0.04915, 0.16211", \
            "0.02295, 0.04979, 0.16209", \
            "0.03278, 0.05594, 0.16338" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.07795, 0.10087, 0.166417", \
            "0.09113, 0.11401, 0.179607", \
            "0.11639, 0.14001, 0.205947", \
            "0.15748, 0.184467, 0.25319" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02183, 0.04327, 0.12404", \
            "0.02185, 0.04332, 0.12409", \
            "0.02391, 0.04452, 0.12431", \
            "0.03113, 0.05104, 0.12788" \
          );
        }
      }
      internal_power () {
        related_pin : "AF";
        when : "!BF";
        rise_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00386507, 0.0040884, 0.00424032", \
            "0.00365443, 0.00383207, 0.00402024", \
            "0.00358429, 0.00370881, 0.00390643", \
            "0.00397783, 0.00401217, 0.00415833" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00762451, 0.00785139, 0.00799377", \
            "0.0074878, 0.00768433, 0.00784988", \
            "0.00748661, 0.00763043, 0.00781853", \
            "0.00792127, 0.00796528, 0.00811999" \
          );
        }
      }
      internal_power () {
        related_pin : "BF";
        when : "!AF";
        rise_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00416244, 0.00437021, 0.00453149", \
            "0.0040147, 0.00418696, 0.00436876", \
            "0.00396193, 0.00407585, 0.00426273", \
            "0.00433292, 0.00436656, 0.00449717" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00866858, 0.00889461, 0.00903021", \
            "0.00856446, 0.00877465, 0.00892688", \
            "0.00848777, 0.00866213, 0.00884308", \
            "0.00865404, 0.00874261, 0.00891565" \
          );
        }
      }
    }
  }
  cell (wddl_or2) {
    area : 19.9584;
    cell_leakage_power : 225.172;
    leakage_power () {
      value : 255.561;
      when : "!AT&!AF&!BT&!BF";
    }
    leakage_power () {
      value : 194.952;
      when : "!AT&!AF&BT&!BF";
    }
    leakage_power () {
      value : 255.559;
      when : "!AT&!AF&!BT&BF";
    }
    leakage_power () {
      value : 215.891;
      when : "AT&!AF&!BT&!BF";
    }
    leakage_power () {
      value : 167.556;
      when : "AT&!AF&BT&!BF";
    }
    leakage_power () {
      value : 215.889;
      when : "AT&!AF&!BT&BF";
    }
    leakage_power () {
      value : 253.558;
      when : "!AT&AF&!BT&!BF";
    }
    leakage_power () {
      value : 192.95;
      when : "!AT&AF&BT&!BF";
    }
    leakage_power () {
      value : 274.628;
      when : "!AT&AF&!BT&BF";
    }
    pin (AT) {
      direction : "input";
      capacitance : 0.00246136;
      max_transition : 0.4;
    }
    pin (AF) {
      direction : "input";
      capacitance : 0.00265107;
      max_transition : 0.4;
    }
    pin (BT) {
      direction : "input";
      capacitance : 0.00246172;
      max_transition : 0.4;
    }
    pin (BF) {
      direction : "input";
      capacitance : 0.00255431;
      max_transition : 0.4;
    }
    pin (YT) {
      direction : "output";
      function : "AT|BT";
      max_capacitance : 0.04;
      timing () {
        related_pin : "AT";
        when : "!BT";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.05078, 0.07446, 0.157763", \
            "0.06822, 0.09178, 0.17526", \
            "0.09957, 0.123707, 0.207137", \
            "0.150767, 0.178227, 0.261683" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.01872, 0.04974, 0.16941", \
            "0.01891, 0.04979, 0.16948", \
            "0.02225, 0.05083, 0.16949", \
            "0.03216, 0.05637, 0.1708" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0839167, 0.1091, 0.179347", \
            "0.0976667, 0.122767, 0.19305", \
            "0.12938, 0.15484, 0.2253", \
            "0.183757, 0.212757, 0.285757" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02482, 0.04761, 0.13272", \
            "0.02485, 0.04764, 0.13274", \
            "0.02694, 0.04863, 0.13283", \
            "0.03669, 0.05644, 0.13717" \
          );
        }
      }
      timing () {
        related_pin : "BT";
        when : "!AT";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0540233, 0.0778533, 0.16134", \
            "0.07171, 0.09543, 0.17907", \
            "0.105397, 0.12951, 0.213117", \
            "0.162137, 0.189203, 0.272793" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.01912, 0.05, 0.16964", \
            "0.01921, 0.05003, 0.16956", \
            "0.02197, 0.05082, 0.16969", \
            "0.03115, 0.05575, 0.17074" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.08903, 0.114217, 0.18445", \
            "0.101907, 0.12704, 0.19729", \
            "0.12847, 0.15396, 0.2244", \
            "0.17591, 0.204827, 0.27823" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02481, 0.04761, 0.13273", \
            "0.02485, 0.04764, 0.13266", \
            "0.02642, 0.04841, 0.1328", \
            "0.03363, 0.05507, 0.13654" \
          );
        }
      }
      internal_power () {
        related_pin : "AT";
        when : "!BT";
        rise_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00389146, 0.00410659, 0.00422899", \
            "0.00367543, 0.00386093, 0.00403901", \
            "0.00360641, 0.00373718, 0.0039443", \
            "0.00400162, 0.00406037, 0.00422441" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00761229, 0.00783718, 0.00799322", \
            "0.00748987, 0.00768625, 0.00785586", \
            "0.00751038, 0.00765389, 0.00784295", \
            "0.00798395, 0.00802969, 0.00818886" \
          );
        }
      }
      internal_power () {
        related_pin : "BT";
        when : "!AT";
        rise_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00402814, 0.00423398, 0.00437226", \
            "0.00385605, 0.00403279, 0.00420775", \
            "0.00380036, 0.00392253, 0.00412702", \
            "0.00417925, 0.00424082, 0.00439754" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00861058, 0.00884134, 0.00898949", \
            "0.0084963, 0.00870312, 0.00886385", \
            "0.00842299, 0.00859399, 0.00877829", \
            "0.00862975, 0.0087185, 0.00889308" \
          );
        }
      }
    }
    pin (YF) {
      direction : "output";
      function : "AF&BF";
      max_capacitance : 0.04;
      timing () {
        related_pin : "AF";
        when : "BF";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.06518, 0.09061, 0.17458", \
            "0.0803767, 0.105677, 0.189717", \
            "0.111137, 0.137187, 0.221247", \
            "0.162643, 0.191733, 0.276533" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02225, 0.05226, 0.17067", \
            "0.02231, 0.05222, 0.17078", \
            "0.0252, 0.05364, 0.17082", \
            "0.03469, 0.05928, 0.17277" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0555067, 0.0762467, 0.143197", \
            "0.0721367, 0.0928767, 0.159977", \
            "0.102887, 0.124837, 0.192167", \
            "0.151237, 0.176907, 0.245807" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.01758, 0.04011, 0.12796", \
            "0.01775, 0.04015, 0.12801", \
            "0.02125, 0.04214, 0.12819", \
            "0.03077, 0.04927, 0.13101" \
          );
        }
      }
      timing () {
        related_pin : "BF";
        when : "AF";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.06897, 0.09443, 0.17836", \
            "0.0834467, 0.108817, 0.192817", \
            "0.111977, 0.137987, 0.222067", \
            "0.162703, 0.191723, 0.276873" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02226, 0.05228, 0.17076", \
            "0.02231, 0.0523, 0.17069", \
            "0.02434, 0.05329, 0.17081", \
            "0.03187, 0.05837, 0.17241" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0598667, 0.0808967, 0.148197", \
            "0.0767167, 0.0977367, 0.165147", \
            "0.109867, 0.131727, 0.199327", \
            "0.164047, 0.189317, 0.258327" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.01809, 0.04056, 0.12838", \
            "0.01817, 0.04059, 0.1284", \
            "0.02089, 0.04203, 0.12847", \
            "0.0297, 0.04857, 0.13103" \
          );
        }
      }
      internal_power () {
        related_pin : "AF";
        when : "BF";
        rise_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00383642, 0.00405781, 0.00422197", \
            "0.00367904, 0.00386123, 0.00405023", \
            "0.00368017, 0.00381055, 0.00401179", \
            "0.00418229, 0.00422767, 0.00438703" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00790974, 0.00813472, 0.00823232", \
            "0.00769127, 0.00790277, 0.00804959", \
            "0.0076692, 0.00784343, 0.00803055", \
            "0.00816786, 0.00825644, 0.00843357" \
          );
        }
      }
      internal_power () {
        related_pin : "BF";
        when : "AF";
        rise_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00399457, 0.00422089, 0.00438193", \
            "0.00385313, 0.00405227, 0.00423239", \
            "0.00376063, 0.00391747, 0.00412015", \
            "0.00400155, 0.00408187, 0.00426439" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00889225, 0.00911328, 0.00922662", \
            "0.00872275, 0.00892738, 0.0090764", \
            "0.0086973, 0.00886431, 0.00905056", \
            "0.00917056, 0.00925284, 0.00942556" \
          );
        }
      }
    }
  }
}
