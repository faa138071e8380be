/* Path delay tests: demo_and lacks the semicolon after its area */
library (ebpass_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (demo_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.015, 0.055");
    index_2 ("0.002, 0.01");
  }
  cell (demo_and) {
    area : 4
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Z) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (demo_delay) {
          values ( \
            "0.02, 0.06", \
            "0.04, 0.12" \
          );
        }
        cell_fall (demo_delay) {
          values ("0.01, 0.03", "0.05, 0.09");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (demo_delay) {
          index_1 ("0.025, 0.045");
          index_2 ("0.003, 0.005");
          values ("0.07, 0.09", "0.11, 0.15");
        }
        cell_fall (demo_delay) {
          index_1 ("0.025, 0.045");
          index_2 ("0.003, 0.005");
          values ("0.06, 0.08", "0.1, 0.12");
        }
      }
    }
  }
  cell (demo_no_arcs) {
    area : 2;
    pin (A) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "A";
    }
  }
  cell (demo_no_related) {
    area : 2;
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        timing_sense : positive_unate;
        cell_rise (demo_delay) {
          values ("0.02, 0.06", "0.04, 0.12");
        }
        cell_fall (demo_delay) {
          values ("0.01, 0.03", "0.05, 0.09");
        }
      }
    }
  }
}
