/* ----------------------------------------------------------------------------
   refused.lib : cells whose logic the side states cannot model, and one they can
   ---------------------------------------------------------------------------- */
library (wp_refused) {
  cell (wp_latch) {
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) { direction : input; }
    pin (GATE) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (wp_dff_clear) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    pin (RESET_B) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (wp_dff_both) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
      preset : "!SET_B";
    }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    pin (RESET_B) { direction : input; }
    pin (SET_B) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (wp_tie) {
    pin (HI) { direction : output; function : "1"; }
  }
  cell (wp_dff) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
