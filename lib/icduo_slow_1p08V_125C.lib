/* icduo_slow_1p08V_125C: icduo cells at the slow corner, mos_ss of cornerMOSlv.lib, 1.08 V, 125 C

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

library (icduo_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (icduo_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : icduo_slow_1p08V_125C;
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
    cell_leakage_power : 163.136;
    leakage_power () {
      value : 39.2954;
      when : "!PRE&!IN&!DIS";
    }
    leakage_power () {
      value : 117.725;
      when : "!PRE&IN&!DIS";
    }
    leakage_power () {
      value : 117.725;
      when : "!PRE&!IN&DIS";
    }
    leakage_power () {
      value : 119.223;
      when : "!PRE&IN&DIS";
    }
    leakage_power () {
      value : 249.328;
      when : "PRE&IN&!DIS";
    }
    leakage_power () {
      value : 249.328;
      when : "PRE&!IN&DIS";
    }
    leakage_power () {
      value : 249.328;
      when : "PRE&IN&DIS";
    }
    pin (IN) {
      direction : "input";
      capacitance : 0.00156405;
      max_transition : 0.4;
      timing () {
        related_pin : "PRE";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("-0.096");
        }
      }
    }
    pin (PRE) {
      direction : "input";
      clock : true;
      capacitance : 0.00242079;
      max_transition : 0.4;
      min_pulse_width_low : 0.303;
    }
    pin (DIS) {
      direction : "input";
      clock : true;
      capacitance : 0.00159632;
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
            "0.0666333, 0.0999333, 0.173133, 0.374133", \
            "0.0796333, 0.113133, 0.186633, 0.387833", \
            "0.111433, 0.144933, 0.218433, 0.419933", \
            "0.165633, 0.205133, 0.278633, 0.480133", \
            "0.212733, 0.265433, 0.348633, 0.549933" \
          );
        }
        rise_transition (delay_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.0597, 0.1061, 0.2093, 0.495", \
            "0.0597, 0.106, 0.2093, 0.495", \
            "0.0641, 0.1066, 0.2093, 0.495", \
            "0.0908, 0.1237, 0.2126, 0.4949", \
            "0.1226, 0.1579, 0.2324, 0.495" \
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
            "0.05097, 0.0782, 0.13899, 0.30764", \
            "0.06429, 0.09167, 0.1526, 0.32135", \
            "0.0916267, 0.120077, 0.181257, 0.350197", \
            "0.127933, 0.166413, 0.232313, 0.401653", \
            "0.15847, 0.207713, 0.287563, 0.460463" \
          );
        }
        fall_transition (delay_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.03637, 0.07223, 0.15257, 0.37545", \
            "0.03645, 0.07224, 0.15259, 0.37542", \
            "0.04216, 0.07406, 0.15258, 0.37542", \
            "0.06175, 0.09144, 0.15921, 0.37544", \
            "0.08038, 0.1164, 0.17895, 0.3789" \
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
            "0.04262, 0.07007, 0.13103, 0.29987", \
            "0.05495, 0.08229, 0.14322, 0.31201", \
            "0.0820867, 0.111287, 0.172007, 0.340697", \
            "0.114753, 0.158873, 0.226183, 0.394483", \
            "0.138703, 0.197843, 0.284813, 0.456633" \
          );
        }
        fall_transition (delay_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.03629, 0.07221, 0.15257, 0.37541", \
            "0.03651, 0.07223, 0.15259, 0.37544", \
            "0.04794, 0.07642, 0.15253, 0.37544", \
            "0.07442, 0.1026, 0.1635, 0.37541", \
            "0.1017, 0.13591, 0.19224, 0.38048" \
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
            "0.04247, 0.06992, 0.13089, 0.2997", \
            "0.05481, 0.08218, 0.14307, 0.31184", \
            "0.0818967, 0.111137, 0.171857, 0.340537", \
            "0.114533, 0.158673, 0.226023, 0.394323", \
            "0.138423, 0.197603, 0.284643, 0.456483" \
          );
        }
        fall_transition (delay_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.0363, 0.07219, 0.15259, 0.37545", \
            "0.03654, 0.0722, 0.15258, 0.37545", \
            "0.04782, 0.07648, 0.15251, 0.37545", \
            "0.07451, 0.10272, 0.1635, 0.37544", \
            "0.10185, 0.13606, 0.1924, 0.38048" \
          );
        }
      }
      internal_power () {
        related_pin : "PRE";
        rise_power (energy_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.00492007, 0.00493849, 0.00496169, 0.00495291", \
            "0.00483751, 0.00487397, 0.00491864, 0.00492848", \
            "0.00476588, 0.00479634, 0.00485293, 0.00488631", \
            "0.00476463, 0.00476611, 0.00480251, 0.00483883", \
            "0.00482118, 0.00480135, 0.00480299, 0.00481803" \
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
            "-0.000129906, -0.000110313, -9.943e-05, -9.32407e-05", \
            "-0.00016972, -0.000135782, -0.000112916, -9.89415e-05", \
            "-0.000214124, -0.00017513, -0.000138568, -0.000110884", \
            "-0.000230166, -0.000204004, -0.000166943, -0.00012783", \
            "-0.00022202, -0.000203881, -0.00017838, -0.000139035" \
          );
        }
      }
      internal_power () {
        related_pin : "DIS";
        fall_power (energy_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.000384446, 0.000374896, 0.000368469, 0.000364719", \
            "0.000384425, 0.000374828, 0.000368312, 0.000364644", \
            "0.000384521, 0.000374788, 0.000368082, 0.000364506", \
            "0.000384623, 0.000375005, 0.000368413, 0.000364622", \
            "0.000384853, 0.000375302, 0.000368431, 0.000364644" \
          );
        }
      }
      internal_power () {
        related_pin : "IN";
        fall_power (energy_5x4) {
          index_1 ("0.02, 0.05, 0.12, 0.25, 0.4");
          index_2 ("0.002, 0.006, 0.015, 0.04");
          values ( \
            "0.000394188, 0.000384799, 0.000378317, 0.000374545", \
            "0.000394304, 0.000384695, 0.000378161, 0.000374463", \
            "0.000394488, 0.000384627, 0.000377924, 0.000374346", \
            "0.000394534, 0.00038491, 0.000378254, 0.000374461", \
            "0.00039471, 0.000385143, 0.000378292, 0.000374482" \
          );
        }
      }
    }
  }
  cell (nsddl_ph) {
    area : 54.432;
    cell_leakage_power : 2938.16;
    leakage_power () {
      value : 2929.88;
      when : "!CLK&!RESET_B";
    }
    leakage_power () {
      value : 3186.74;
      when : "CLK&!RESET_B";
    }
    leakage_power () {
      value : 3344.97;
      when : "!CLK&RESET_B&!PRE";
    }
    leakage_power () {
      value : 3268.66;
      when : "CLK&RESET_B&!PRE";
    }
    leakage_power () {
      value : 2243.36;
      when : "!CLK&RESET_B&PRE";
    }
    leakage_power () {
      value : 2655.36;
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
      capacitance : 0.00178958;
      max_transition : 0.4;
      internal_power () {
        fall_power (energy_3) {
          index_1 ("0.02, 0.15, 0.4");
          values ( \
            "0.0176485, 0.0175249, 0.0175001" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00283719;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.16");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.17");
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
            "0.46598, 0.55066, 0.75072", \
            "0.526097, 0.610757, 0.810787", \
            "0.634673, 0.719333, 0.919383" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.06464, 0.1674, 0.44981", \
            "0.06467, 0.16741, 0.44982", \
            "0.06463, 0.16732, 0.44982" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.520633, 0.667833, 1.02503", \
            "0.581567, 0.728767, 1.08597", \
            "0.6942, 0.8414, 1.1986" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0885, 0.2758, 0.7562", \
            "0.0884, 0.2759, 0.7563", \
            "0.0885, 0.2758, 0.7563" \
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
            "0.541333, 0.688433, 1.04473", \
            "0.6002, 0.7473, 1.1036", \
            "0.693067, 0.840267, 1.19657" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0925, 0.2793, 0.7617", \
            "0.0925, 0.2794, 0.7617", \
            "0.0925, 0.2793, 0.7618" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0212842, 0.0215967, 0.0217745", \
            "0.0211288, 0.0214394, 0.0216163", \
            "0.021053, 0.0213606, 0.0215346" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0153582, 0.0157384, 0.0159864", \
            "0.015288, 0.0156683, 0.0159166", \
            "0.0152537, 0.0156295, 0.0158841" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0136086, 0.0138597, 0.0140646", \
            "0.0135292, 0.0137805, 0.0139853", \
            "0.0135043, 0.0137552, 0.01396" \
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
            "0.318047, 0.411697, 0.614007", \
            "0.377007, 0.470647, 0.672967", \
            "0.484367, 0.578067, 0.780367" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.07028, 0.174, 0.45342", \
            "0.07029, 0.17403, 0.45347", \
            "0.0704, 0.1739, 0.4534" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.261433, 0.363733, 0.602833", \
            "0.322167, 0.424567, 0.663567", \
            "0.4342, 0.5366, 0.7757" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0636, 0.1851, 0.5064", \
            "0.0636, 0.1851, 0.5063", \
            "0.0637, 0.1851, 0.5064" \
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
            "0.729533, 1.06603, 1.80353", \
            "0.7884, 1.1249, 1.8624", \
            "0.881367, 1.21787, 1.95537" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0629, 0.187, 0.5071", \
            "0.0629, 0.1871, 0.5071", \
            "0.0629, 0.1871, 0.5071" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.00889973, 0.00920763, 0.00936182", \
            "0.00886067, 0.00916554, 0.0093193", \
            "0.00875989, 0.00905688, 0.00921832" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0153582, 0.0157384, 0.0159864", \
            "0.015288, 0.0156683, 0.0159166", \
            "0.0152537, 0.0156295, 0.0158841" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.15, 0.4");
          index_2 ("0.01, 0.05, 0.15");
          values ( \
            "0.0136086, 0.0138597, 0.0140646", \
            "0.0135292, 0.0137805, 0.0139853", \
            "0.0135043, 0.0137552, 0.01396" \
          );
        }
      }
    }
  }
  cell (owddl_and2) {
    area : 19.9584;
    cell_leakage_power : 1194.94;
    leakage_power () {
      value : 1146.99;
      when : "!AT&!AF&!BT&!BF";
    }
    leakage_power () {
      value : 1200.56;
      when : "!AT&!AF&BT&!BF";
    }
    leakage_power () {
      value : 1235.92;
      when : "!AT&!AF&!BT&BF";
    }
    leakage_power () {
      value : 1193.16;
      when : "AT&!AF&!BT&!BF";
    }
    leakage_power () {
      value : 1534.83;
      when : "AT&!AF&BT&!BF";
    }
    leakage_power () {
      value : 1282.09;
      when : "AT&!AF&!BT&BF";
    }
    leakage_power () {
      value : 1108.48;
      when : "!AT&AF&!BT&!BF";
    }
    leakage_power () {
      value : 1162.06;
      when : "!AT&AF&BT&!BF";
    }
    leakage_power () {
      value : 890.352;
      when : "!AT&AF&!BT&BF";
    }
    pin (AT) {
      direction : "input";
      capacitance : 0.00254276;
      max_transition : 0.4;
    }
    pin (AF) {
      direction : "input";
      capacitance : 0.00243492;
      max_transition : 0.4;
    }
    pin (BT) {
      direction : "input";
      capacitance : 0.00245839;
      max_transition : 0.4;
    }
    pin (BF) {
      direction : "input";
      capacitance : 0.0023037;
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
            "0.11662, 0.15635, 0.28199", \
            "0.131357, 0.170987, 0.296637", \
            "0.167887, 0.207427, 0.333097", \
            "0.251913, 0.294523, 0.421083" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.03749, 0.08069, 0.2527", \
            "0.03749, 0.08072, 0.25266", \
            "0.03783, 0.08084, 0.25267", \
            "0.04786, 0.08654, 0.25387" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0776067, 0.109127, 0.214097", \
            "0.0950567, 0.126607, 0.231717", \
            "0.132937, 0.164737, 0.270037", \
            "0.200597, 0.236377, 0.342957" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02628, 0.06153, 0.1992", \
            "0.02637, 0.06157, 0.19918", \
            "0.02814, 0.06209, 0.19927", \
            "0.03886, 0.06915, 0.20105" \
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
            "0.12313, 0.16288, 0.2885", \
            "0.138867, 0.178587, 0.304187", \
            "0.173657, 0.213207, 0.338877", \
            "0.254613, 0.296963, 0.423513" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.03751, 0.08069, 0.25265", \
            "0.03751, 0.08065, 0.2527", \
            "0.03768, 0.08079, 0.25266", \
            "0.04483, 0.08529, 0.25354" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0825567, 0.114417, 0.219767", \
            "0.100157, 0.132027, 0.237487", \
            "0.139117, 0.171147, 0.276817", \
            "0.212557, 0.248067, 0.354857" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02685, 0.0621, 0.19966", \
            "0.02691, 0.06208, 0.19967", \
            "0.02798, 0.06242, 0.19969", \
            "0.0378, 0.06862, 0.20129" \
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
            "0.00311806, 0.00327725, 0.00342305", \
            "0.00300436, 0.00314884, 0.00329734", \
            "0.0029243, 0.00304266, 0.00319743", \
            "0.0030247, 0.00308825, 0.00323923" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00632716, 0.00648578, 0.00654682", \
            "0.00618411, 0.00634149, 0.00642741", \
            "0.00604863, 0.00619541, 0.00632234", \
            "0.00610534, 0.00620701, 0.00634899" \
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
            "0.00307903, 0.00324096, 0.00338428", \
            "0.0029783, 0.00313405, 0.00327682", \
            "0.00288283, 0.00301404, 0.00316676", \
            "0.00286141, 0.00294418, 0.00310466" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00710382, 0.00726048, 0.0073277", \
            "0.00698798, 0.00714122, 0.00722697", \
            "0.00686096, 0.00700366, 0.00712839", \
            "0.00690616, 0.00700476, 0.00714369" \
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
            "0.0941, 0.130573, 0.25483", \
            "0.111707, 0.148067, 0.27242", \
            "0.15323, 0.18946, 0.313897", \
            "0.244483, 0.284163, 0.408577" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.03187, 0.07585, 0.2504", \
            "0.03193, 0.07586, 0.2504", \
            "0.03245, 0.07603, 0.25042", \
            "0.04387, 0.08163, 0.25104" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.113647, 0.15046, 0.25858", \
            "0.12752, 0.16424, 0.272427", \
            "0.161297, 0.19798, 0.306297", \
            "0.229477, 0.26952, 0.380427" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.03494, 0.07004, 0.20409", \
            "0.03502, 0.07003, 0.20409", \
            "0.0355, 0.07035, 0.20409", \
            "0.04573, 0.07762, 0.20702" \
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
            "0.103133, 0.140063, 0.264823", \
            "0.12105, 0.157887, 0.28274", \
            "0.16308, 0.199797, 0.324707", \
            "0.262227, 0.301447, 0.426207" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.03296, 0.07662, 0.25094", \
            "0.03301, 0.0766, 0.25097", \
            "0.03323, 0.07662, 0.25097", \
            "0.04233, 0.081, 0.25143" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.12021, 0.157, 0.26509", \
            "0.13566, 0.17241, 0.28053", \
            "0.1668, 0.20352, 0.311777", \
            "0.23152, 0.271537, 0.382057" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.03496, 0.07004, 0.2041", \
            "0.03499, 0.07008, 0.20409", \
            "0.03524, 0.0702, 0.20411", \
            "0.04274, 0.07607, 0.20608" \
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
            "0.00322535, 0.00339702, 0.00351436", \
            "0.00308533, 0.00323694, 0.00337081", \
            "0.00294485, 0.00306673, 0.00322143", \
            "0.00298474, 0.00307039, 0.00320937" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00614564, 0.0063242, 0.00642792", \
            "0.00604529, 0.00620949, 0.00632305", \
            "0.00595458, 0.00609103, 0.00622787", \
            "0.00602384, 0.00610802, 0.00624896" \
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
            "0.00350821, 0.00366132, 0.00379049", \
            "0.00340578, 0.00355372, 0.00368429", \
            "0.00329866, 0.00341837, 0.00357032", \
            "0.00333066, 0.00339776, 0.00354453" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00691849, 0.00709409, 0.00719187", \
            "0.00685673, 0.00702605, 0.0071298", \
            "0.00677781, 0.00693075, 0.00705728", \
            "0.00673805, 0.00685136, 0.00699469" \
          );
        }
      }
    }
  }
  cell (wddl_or2) {
    area : 19.9584;
    cell_leakage_power : 1141.85;
    leakage_power () {
      value : 1159.95;
      when : "!AT&!AF&!BT&!BF";
    }
    leakage_power () {
      value : 1106.93;
      when : "!AT&!AF&BT&!BF";
    }
    leakage_power () {
      value : 1233.75;
      when : "!AT&!AF&!BT&BF";
    }
    leakage_power () {
      value : 998.23;
      when : "AT&!AF&!BT&!BF";
    }
    leakage_power () {
      value : 821.254;
      when : "AT&!AF&BT&!BF";
    }
    leakage_power () {
      value : 1072.03;
      when : "AT&!AF&!BT&BF";
    }
    leakage_power () {
      value : 1223.64;
      when : "!AT&AF&!BT&!BF";
    }
    leakage_power () {
      value : 1170.62;
      when : "!AT&AF&BT&!BF";
    }
    leakage_power () {
      value : 1490.28;
      when : "!AT&AF&!BT&BF";
    }
    pin (AT) {
      direction : "input";
      capacitance : 0.00237274;
      max_transition : 0.4;
    }
    pin (AF) {
      direction : "input";
      capacitance : 0.00255608;
      max_transition : 0.4;
    }
    pin (BT) {
      direction : "input";
      capacitance : 0.002373;
      max_transition : 0.4;
    }
    pin (BF) {
      direction : "input";
      capacitance : 0.00245727;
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
            "0.0779933, 0.11495, 0.245163", \
            "0.09599, 0.13281, 0.263247", \
            "0.13579, 0.17249, 0.30308", \
            "0.212057, 0.251587, 0.382047" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02953, 0.07737, 0.26199", \
            "0.02956, 0.07729, 0.26199", \
            "0.03084, 0.07759, 0.26194", \
            "0.04163, 0.08241, 0.2627" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.13082, 0.17125, 0.286967", \
            "0.14433, 0.184677, 0.30043", \
            "0.17873, 0.218967, 0.33483", \
            "0.25713, 0.300417, 0.41821" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.03974, 0.077, 0.21829", \
            "0.03975, 0.07698, 0.21827", \
            "0.03998, 0.07718, 0.21831", \
            "0.04954, 0.08395, 0.22037" \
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
            "0.0834033, 0.1206, 0.25118", \
            "0.101547, 0.13863, 0.269347", \
            "0.142427, 0.179387, 0.31028", \
            "0.225297, 0.264517, 0.395227" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.03009, 0.0778, 0.26233", \
            "0.03014, 0.07774, 0.26227", \
            "0.03086, 0.07794, 0.26233", \
            "0.04042, 0.08181, 0.26291" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.138367, 0.178797, 0.29448", \
            "0.153227, 0.193597, 0.30932", \
            "0.184367, 0.22467, 0.340487", \
            "0.25446, 0.2977, 0.415427" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.03973, 0.07696, 0.21829", \
            "0.03974, 0.07702, 0.21825", \
            "0.03988, 0.07712, 0.2183", \
            "0.04689, 0.08254, 0.21995" \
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
            "0.00322892, 0.00338881, 0.00348094", \
            "0.00309306, 0.00323939, 0.00336034", \
            "0.00294928, 0.00307087, 0.00322747", \
            "0.00299068, 0.00308968, 0.00323375" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00615714, 0.00633574, 0.00645209", \
            "0.00605124, 0.00621692, 0.00633853", \
            "0.00597969, 0.00611743, 0.00625676", \
            "0.00606893, 0.00615595, 0.0062989" \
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
            "0.00337869, 0.0035379, 0.00364072", \
            "0.00327876, 0.00341242, 0.00354056", \
            "0.00315202, 0.00326865, 0.00341532", \
            "0.0031802, 0.00327433, 0.00341451" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00691158, 0.00709124, 0.00720056", \
            "0.00682802, 0.0070006, 0.00711374", \
            "0.00675028, 0.00690075, 0.007035", \
            "0.00671591, 0.00682631, 0.00697707" \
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
            "0.10287, 0.14261, 0.27385", \
            "0.117917, 0.157527, 0.288827", \
            "0.154007, 0.193497, 0.324897", \
            "0.228793, 0.271273, 0.403543" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.03518, 0.08132, 0.26413", \
            "0.03517, 0.08149, 0.26409", \
            "0.03587, 0.08166, 0.26408", \
            "0.04595, 0.08725, 0.26544" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0842367, 0.117977, 0.229337", \
            "0.101517, 0.135247, 0.246727", \
            "0.140337, 0.174187, 0.285907", \
            "0.213597, 0.251327, 0.364267" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02838, 0.06575, 0.21157", \
            "0.02847, 0.06577, 0.21157", \
            "0.02972, 0.06614, 0.21159", \
            "0.04059, 0.07309, 0.21326" \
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
            "0.10869, 0.14843, 0.27965", \
            "0.124747, 0.164427, 0.295677", \
            "0.159097, 0.198667, 0.330047", \
            "0.233483, 0.275893, 0.408043" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.03519, 0.08141, 0.2641", \
            "0.03521, 0.0813, 0.26413", \
            "0.03554, 0.08147, 0.26413", \
            "0.04303, 0.08611, 0.26492" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.0906867, 0.124877, 0.236777", \
            "0.108197, 0.142377, 0.254357", \
            "0.147997, 0.182197, 0.294407", \
            "0.228217, 0.265637, 0.378797" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.02913, 0.0664, 0.21212", \
            "0.02919, 0.06646, 0.21209", \
            "0.02984, 0.06665, 0.21214", \
            "0.0394, 0.07253, 0.21352" \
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
            "0.00320355, 0.00337404, 0.00350386", \
            "0.00308733, 0.00323873, 0.00337794", \
            "0.00299282, 0.00311776, 0.00327576", \
            "0.00309585, 0.00318799, 0.00333379" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00640482, 0.00657463, 0.00664012", \
            "0.00624826, 0.00641291, 0.00650138", \
            "0.00611243, 0.00626531, 0.0063956", \
            "0.00618505, 0.00629333, 0.00644136" \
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
            "0.0033191, 0.00349122, 0.00361812", \
            "0.00322941, 0.00338939, 0.00352439", \
            "0.00312717, 0.0032655, 0.00341951", \
            "0.00310194, 0.00321315, 0.0033664" \
          );
        }
        fall_power (energy_4x3) {
          index_1 ("0.02, 0.06, 0.15, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ( \
            "0.00716021, 0.00732902, 0.00740855", \
            "0.00704169, 0.00720409, 0.00729809", \
            "0.00692119, 0.00706877, 0.00719782", \
            "0.00698216, 0.00708653, 0.00723284" \
          );
        }
      }
    }
  }
}
