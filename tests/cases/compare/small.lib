/* Liberty written for the tests of icduo.views.compare, with made-up figures */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 27;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.0, 0.02");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.0, 0.02");
  }
  cell (gate) {
    area : 10.0;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (B) { direction : input; capacitance : 0.001; }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_2x2) { values ("0.10, 0.30", "0.20, 0.40"); }
        cell_fall (delay_2x2) { values ("0.05, 0.15", "0.15, 0.25"); }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_2x2) { values ("0.50, 0.70", "0.60, 0.80"); }
        cell_fall (delay_2x2) { values ("0.01, 0.02", "0.03, 0.04"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.001, 0.003", "0.002, 0.004"); }
        fall_power (energy_2x2) { values ("0.002, 0.002", "0.002, 0.002"); }
      }
    }
  }
}
