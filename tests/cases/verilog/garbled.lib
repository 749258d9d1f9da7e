/* Verilog generator case: a Liberty file that lost a semicolon and its end */
library (crawl_garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (crawl_inv_1) {
    area : 9.6768
    pin (A) { direction : input; }
