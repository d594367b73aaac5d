/* ----------------------------------------------------------------------------
   bare_names.lib : quoted and unquoted cell names
   ---------------------------------------------------------------------------- */
library (wp_bare_names) {
  cell (wp_nand2_1) {
    area : 3.7536;
    test_cell () {
      pin (A) {
        direction : input;
      }
    }
  }
  cell("wp_inv_1") {
    area : 2.5024;
  }
}
