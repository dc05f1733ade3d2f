library (range_test) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  default_max_transition : 320;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 10");
  }
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 5, 10");
  }
  cell (DRIVER) {
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_capacitance : 10;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("10, 40", "15, 50");
        }
        rise_transition (delay_template_2x2) {
          values ("20, 110", "30, 120");
        }
        cell_fall (delay_template_2x2) {
          values ("8, 35", "12, 45");
        }
        fall_transition (delay_template_2x2) {
          values ("25, 90", "35, 100");
        }
      }
    }
  }
  cell (WIDE) {
    pin (A) {
      direction : input;
      capacitance : 1;
      max_transition : 500;
    }
  }
  cell (TIGHT) {
    pin (A) {
      direction : input;
      capacitance : 1;
      max_transition : 60;
    }
  }
  cell (PEAKED) {
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_capacitance : 10;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x3) {
          values ("10, 25, 40", "15, 32, 50");
        }
        rise_transition (delay_template_2x3) {
          values ("20, 80, 50", "30, 95, 62");
        }
        cell_fall (delay_template_2x3) {
          values ("8, 20, 35", "12, 28, 45");
        }
        fall_transition (delay_template_2x3) {
          values ("15, 40, 45", "22, 50, 58");
        }
      }
    }
  }
  cell (MIDDLE) {
    pin (A) {
      direction : input;
      capacitance : 1;
      max_transition : 70;
    }
  }
}
