library (cases) {
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (sg13g2_nand2_1) {
    pin (Y) {
      direction : "output";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (Q) {
      direction : "output";
    }
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
  cell (sg13g2_dfrbp_1) {
    pin (Q) {
      direction : "output";
    }
    pin (Q_N) {
      direction : "output";
    }
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
  cell (sg13g2_tiehi) {
    pin (L_HI) {
      direction : "output";
    }
  }
}
