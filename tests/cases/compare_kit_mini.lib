/* Small Liberty for tests/test_compare_kit.py: one buffer, 2x2 tables. */
library (mini) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.5;
  lu_table_template (T2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.11");
    index_2 ("0.001, 0.011");
  }
  power_lut_template (P2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.11");
    index_2 ("0.001, 0.011");
  }
  cell (mini_buf) {
    area : 7.5;
    cell_leakage_power : 2;
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (T2) {
          values ( \
            "0.02, 0.12", \
            "0.04, 0.14" \
          );
        }
        cell_fall (T2) {
          values ("0.03, 0.13", "0.05, 0.15");
        }
        rise_transition (T2) {
          values ("0.01, 0.11", "0.01, 0.11");
        }
        fall_transition (T2) {
          values ("0.01, 0.11", "0.01, 0.11");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (P2) {
          values ("0.004, 0.004", "0.006, 0.006");
        }
        fall_power (P2) {
          values ("0.002, 0.002", "0.004, 0.004");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (mini_x2) {
    /* two `when` variants of the A arc, one B arc; power: a default group
       and a `when` group for A */
    area : 9;
    cell_leakage_power : 3;
    pin (Y) {
      direction : "output";
      function : "A^B";
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (T2) { values ("0.02, 0.02", "0.02, 0.02"); }
        cell_fall (T2) { values ("0.02, 0.02", "0.02, 0.02"); }
        rise_transition (T2) { values ("0.01, 0.01", "0.01, 0.01"); }
        fall_transition (T2) { values ("0.01, 0.01", "0.01, 0.01"); }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (T2) { values ("0.06, 0.06", "0.06, 0.06"); }
        cell_fall (T2) { values ("0.04, 0.04", "0.04, 0.04"); }
        rise_transition (T2) { values ("0.01, 0.01", "0.01, 0.01"); }
        fall_transition (T2) { values ("0.01, 0.01", "0.01, 0.01"); }
      }
      timing () {
        related_pin : "B";
        cell_rise (T2) { values ("0.03, 0.03", "0.03, 0.03"); }
        cell_fall (T2) { values ("0.03, 0.03", "0.03, 0.03"); }
        rise_transition (T2) { values ("0.01, 0.01", "0.01, 0.01"); }
        fall_transition (T2) { values ("0.01, 0.01", "0.01, 0.01"); }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (P2) { values ("0.1, 0.1", "0.1, 0.1"); }
        fall_power (P2) { values ("0.1, 0.1", "0.1, 0.1"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (P2) { values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (P2) { values ("0.002, 0.002", "0.002, 0.002"); }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.001;
    }
  }
}
