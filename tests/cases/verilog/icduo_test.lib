/* Verilog generator test library. Its numbers are made up for the tests and were never characterised. */
library (icduo_test_1p20V_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 27;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.32");
    index_2 ("0.001, 0.005, 0.02");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.08, 0.32");
    index_2 ("0.02, 0.08, 0.32");
  }
  cell (dnor_x1) {
    area : 9.072;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (IN) {
      direction : input;
      capacitance : 0.0011;
      timing () {
        related_pin : "PRE";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0052, 0.0086, 0.0155", \
                  "0.0074, 0.0123, 0.0221", \
                  "0.0111, 0.0185, 0.0332");
        }
      }
    }
    pin (PRE) {
      direction : input;
      capacitance : 0.0021;
      clock : true;
      min_pulse_width_low : 0.1870;
    }
    pin (DIS) {
      direction : input;
      capacitance : 0.0013;
      clock : true;
    }
    pin (OUT) {
      direction : output;
      function : "!(PRE&(IN|DIS))";
      timing () {
        related_pin : "PRE";
        timing_type : falling_edge;
        cell_rise (delay_3x3) {
          values ("0.0173, 0.0288, 0.0519", \
                  "0.0247, 0.0412, 0.0742", \
                  "0.0371, 0.0618, 0.1112");
        }
        rise_transition (delay_3x3) {
          values ("0.0160, 0.0267, 0.0480", \
                  "0.0229, 0.0381, 0.0686", \
                  "0.0343, 0.0572, 0.1029");
        }
      }
      timing () {
        related_pin : "PRE";
        timing_type : rising_edge;
        when : "IN";
        sdf_cond : "IN";
        cell_fall (delay_3x3) {
          values ("0.0150, 0.0249, 0.0449", \
                  "0.0214, 0.0356, 0.0641", \
                  "0.0320, 0.0534, 0.0961");
        }
        fall_transition (delay_3x3) {
          values ("0.0125, 0.0208, 0.0374", \
                  "0.0178, 0.0297, 0.0535", \
                  "0.0267, 0.0445, 0.0802");
        }
      }
      timing () {
        related_pin : "DIS";
        timing_type : rising_edge;
        cell_fall (delay_3x3) {
          values ("0.0125, 0.0209, 0.0375", \
                  "0.0179, 0.0298, 0.0536", \
                  "0.0268, 0.0447, 0.0805");
        }
        fall_transition (delay_3x3) {
          values ("0.0121, 0.0202, 0.0363", \
                  "0.0173, 0.0288, 0.0518", \
                  "0.0259, 0.0432, 0.0778");
        }
      }
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_3x3) {
          values ("0.0112, 0.0187, 0.0336", \
                  "0.0160, 0.0267, 0.0481", \
                  "0.0240, 0.0401, 0.0721");
        }
        fall_transition (delay_3x3) {
          values ("0.0117, 0.0195, 0.0352", \
                  "0.0167, 0.0279, 0.0502", \
                  "0.0251, 0.0418, 0.0753");
        }
      }
    }
  }
  cell (nsddl_ph) {
    area : 30.24;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0017;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.1500");
        }
        fall_constraint (scalar) {
          values ("0.1400");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0012;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.0805");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.0415");
        }
      }
    }
    pin (PRE) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.0392, 0.0654, 0.1177", \
                  "0.0560, 0.0934, 0.1681", \
                  "0.0841, 0.1401, 0.2522");
        }
        cell_fall (delay_3x3) {
          values ("0.0366, 0.0610, 0.1097", \
                  "0.0523, 0.0871, 0.1568", \
                  "0.0784, 0.1306, 0.2352");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ("0.0275, 0.0459, 0.0825", \
                  "0.0393, 0.0655, 0.1179", \
                  "0.0590, 0.0983, 0.1769");
        }
      }
    }
    pin (DIS) {
      direction : output;
      function : "IQ&!CLK";
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0299, 0.0499, 0.0898", \
                  "0.0428, 0.0713, 0.1283", \
                  "0.0642, 0.1070, 0.1925");
        }
        cell_fall (delay_3x3) {
          values ("0.0228, 0.0379, 0.0683", \
                  "0.0325, 0.0542, 0.0976", \
                  "0.0488, 0.0813, 0.1463");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ("0.0257, 0.0428, 0.0770", \
                  "0.0367, 0.0611, 0.1100", \
                  "0.0550, 0.0917, 0.1650");
        }
      }
    }
  }
  cell (owddl_and2) {
    area : 15.12;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (AT) {
      direction : input;
      capacitance : 0.001;
    }
    pin (AF) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (BT) {
      direction : input;
      capacitance : 0.0012000000000000001;
    }
    pin (BF) {
      direction : input;
      capacitance : 0.0013;
    }
    pin (YT) {
      direction : output;
      function : "AT&BT";
      timing () {
        related_pin : "AT";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          values ("0.0219, 0.0365, 0.0656", \
                  "0.0313, 0.0521, 0.0938", \
                  "0.0469, 0.0781, 0.1407");
        }
        cell_fall (delay_3x3) {
          values ("0.0194, 0.0324, 0.0583", \
                  "0.0278, 0.0463, 0.0833", \
                  "0.0417, 0.0694, 0.1250");
        }
      }
      timing () {
        related_pin : "BT";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0224, 0.0374, 0.0673", \
                  "0.0320, 0.0534, 0.0961", \
                  "0.0481, 0.0801, 0.1442");
        }
        cell_fall (delay_3x3) {
          values ("0.0201, 0.0335, 0.0602", \
                  "0.0287, 0.0478, 0.0860", \
                  "0.0430, 0.0717, 0.1291");
        }
      }
    }
    pin (YF) {
      direction : output;
      function : "AF|BF";
      timing () {
        related_pin : "AF";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0213, 0.0355, 0.0639", \
                  "0.0304, 0.0507, 0.0913", \
                  "0.0456, 0.0761, 0.1369");
        }
        cell_fall (delay_3x3) {
          values ("0.0189, 0.0314, 0.0566", \
                  "0.0269, 0.0449, 0.0808", \
                  "0.0404, 0.0674, 0.1212");
        }
      }
      timing () {
        related_pin : "BF";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0217, 0.0361, 0.0650", \
                  "0.0310, 0.0516, 0.0929", \
                  "0.0464, 0.0774, 0.1393");
        }
        cell_fall (delay_3x3) {
          values ("0.0192, 0.0320, 0.0576", \
                  "0.0274, 0.0457, 0.0823", \
                  "0.0411, 0.0685, 0.1234");
        }
      }
    }
  }
  cell (wddl_or2) {
    area : 15.12;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (AT) {
      direction : input;
      capacitance : 0.001;
    }
    pin (AF) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (BT) {
      direction : input;
      capacitance : 0.0012000000000000001;
    }
    pin (BF) {
      direction : input;
      capacitance : 0.0013;
    }
    pin (YT) {
      direction : output;
      function : "AT|BT";
      timing () {
        related_pin : "AT";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0230, 0.0384, 0.0690", \
                  "0.0329, 0.0548, 0.0986", \
                  "0.0493, 0.0822, 0.1480");
        }
        cell_fall (delay_3x3) {
          values ("0.0184, 0.0307, 0.0553", \
                  "0.0263, 0.0439, 0.0790", \
                  "0.0395, 0.0659, 0.1185");
        }
      }
      timing () {
        related_pin : "BT";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0234, 0.0389, 0.0701", \
                  "0.0334, 0.0556, 0.1001", \
                  "0.0500, 0.0834, 0.1501");
        }
        cell_fall (delay_3x3) {
          values ("0.0188, 0.0313, 0.0563", \
                  "0.0268, 0.0447, 0.0805", \
                  "0.0402, 0.0670, 0.1207");
        }
      }
    }
    pin (YF) {
      direction : output;
      function : "AF&BF";
      timing () {
        related_pin : "AF";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0222, 0.0370, 0.0667", \
                  "0.0317, 0.0529, 0.0952", \
                  "0.0476, 0.0794, 0.1428");
        }
        cell_fall (delay_3x3) {
          values ("0.0196, 0.0326, 0.0587", \
                  "0.0280, 0.0466, 0.0839", \
                  "0.0419, 0.0699, 0.1258");
        }
      }
      timing () {
        related_pin : "BF";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0226, 0.0377, 0.0679", \
                  "0.0323, 0.0539, 0.0970", \
                  "0.0485, 0.0809, 0.1455");
        }
        cell_fall (delay_3x3) {
          values ("0.0198, 0.0330, 0.0593", \
                  "0.0283, 0.0471, 0.0848", \
                  "0.0424, 0.0707, 0.1272");
        }
      }
    }
  }
}
