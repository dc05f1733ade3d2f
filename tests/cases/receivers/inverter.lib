library (receiver_test) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  cell (INVx1_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 0.615097;
      rise_capacitance : 0.615094;
      fall_capacitance : 0.615099;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
    }
  }
}
