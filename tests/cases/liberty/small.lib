/* -----------------------------------------------------------------------------
   small.lib: hand-made Liberty for the reader tests
   ----------------------------------------------------------------------------- */
library (small) {
  comment : "two cells, one table \
by hand";
  time_unit : "1ns";
  nom_voltage : 1.2;
  nom_temperature : 25;
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.02, 0.06");
  }
  power_lut_template (power_3) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.2, 0.4");
  }

  // NAND: tables by hand, not bilinear in the load
  cell (small_nand2) {
    area : 5.4432;
    cell_leakage_power : 25;
    leakage_power () { value : 10; when : "!A&!B"; }
    leakage_power () { value : 20; when : "!A&B"; }
    leakage_power () { value : 30; when : "A&!B"; }
    leakage_power () { value : 40; when : "A&B"; }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ("1, 2, 6", \
                  "3, 5, 13");
        }
        rise_transition (delay_2x3) {
          values ("0.5, 1, 3", "1.5, 2.5, 6.5");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.02, 0.06");
          values ("2, 3, 7", "4, 6, 14");
        }
        fall_transition (delay_2x3) {
          values ("1, 2, 4", "2, 3, 5");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (scalar) { values ("0.25"); }
        rise_transition (scalar) { values ("0.125"); }
        cell_fall (scalar) { values ("0.5"); }
        fall_transition (scalar) { values ("0.375"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (scalar) { values ("0.75"); }
        rise_transition (scalar) { values ("0.625"); }
        cell_fall (scalar) { values ("1.0"); }
        fall_transition (scalar) { values ("0.875"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("1.5"); }
        rise_transition (scalar) { values ("1.25"); }
        cell_fall (scalar) { values ("2.0"); }
        fall_transition (scalar) { values ("1.75"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3) { values ("0.001, 0.002, 0.006"); }
        fall_power (power_3) { values ("0.002, 0.003, 0.007"); }
      }
    }
  }

  cell (small_buf) {
    area : 3.6288;
    dont_use : true;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.2"); }
        cell_fall (scalar) { values ("0.3"); }
        fall_transition (scalar) { values ("0.4"); }
      }
    }
  }
}
