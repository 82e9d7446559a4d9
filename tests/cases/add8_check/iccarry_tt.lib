/* Second-source probe library, written for the ripple bench check tests */
library (add8_check_probe) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (icc_fa_mirror) {
    area : 50.9184;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.005;
    }
    pin (CON) {
      direction : output;
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        cell_rise (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
        rise_transition (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.05, 0.05", \
                  "0.05, 0.05");
        }
        cell_fall (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.3, 0.3", \
                  "0.3, 0.3");
        }
        fall_transition (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.20, 0.20", \
                  "0.20, 0.20");
        }
      }
    }
    pin (SN) {
      direction : output;
      internal_power () {
        related_pin : "A";
        when : "!B&!CI";
        rise_power (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.010, 0.010", \
                  "0.010, 0.010");
        }
        fall_power (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.002, 0.002", \
                  "0.002, 0.002");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&CI";
        rise_power (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.5, 0.5", \
                  "0.5, 0.5");
        }
        fall_power (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.5, 0.5", \
                  "0.5, 0.5");
        }
      }
    }
  }
  cell (icc_fa_dmla) {
    area : 50.9184;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.005;
    }
    pin (CO) {
      direction : output;
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        cell_rise (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
        rise_transition (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.05, 0.05", \
                  "0.05, 0.05");
        }
        cell_fall (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.3, 0.3", \
                  "0.3, 0.3");
        }
        fall_transition (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.20, 0.20", \
                  "0.20, 0.20");
        }
      }
    }
    pin (S) {
      direction : output;
      internal_power () {
        related_pin : "A";
        when : "!B&!CI";
        rise_power (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.010, 0.010", \
                  "0.010, 0.010");
        }
        fall_power (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.002, 0.002", \
                  "0.002, 0.002");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&CI";
        rise_power (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.5, 0.5", \
                  "0.5, 0.5");
        }
        fall_power (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.5, 0.5", \
                  "0.5, 0.5");
        }
      }
    }
  }
}
