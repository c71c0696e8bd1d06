library (dotaper_ls_hv_typ_fixture) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  cell (dotaper_ls_good_hv_1) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.001; }
  }
}
