/* ----------------------------------------------------------------------------
   one_cell.lib : a one-cell library for reader error tests
   ---------------------------------------------------------------------------- */
library (wp_one_cell) {
  time_unit          : "1ns" ;
  capacitive_load_unit (1, pf) ;

  cell (wp_inv_1) {
    area : 3.7536 ;
    pin (A) {
      direction   : input ;
      capacitance : 0.0023 ;
    }
    pin (Y) {
      direction : output ;
      function  : "!A" ;
    }
  }
}
