library (gialt_test) {
  time_unit : "1ps";
  leakage_power_unit : "1pW";
  cell (INVx1_TEST) {
    area : 0.04374;
    cell_leakage_power : 1153.2;
    leakage_power () {
      value : 1153.2;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.52;
      internal_power () {
        rise_power ("power_template_7x7") {
          values ("0.11, 0.12");
        }
        fall_power ("power_template_7x7") {
          values ("0.13, 0.14");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () { related_pin : "A"; }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("delay_template_7x7") {
          values ("11.5, 12.5");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_template_7x7") {
          values ("0.21, 0.22");
        }
      }
    }
  }
}
