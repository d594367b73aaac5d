/* ----------------------------------------------------------------------------
   no_cell.lib : library header without a cell group
   ---------------------------------------------------------------------------- */
library (wp_no_cell) {
  technology (cmos);
  delay_model : "table_lookup";
  time_unit : "1ns";
}
