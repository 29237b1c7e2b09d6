library (discharged) {
  cell (dom_ao21_1_fast) {
    leakage_power () {
      when : "A1&A2&!B1&CLK";
      value : 8.05;
    }
    leakage_power () {
      when : "!A1&!A2&B1&CLK";
      value : 8.0;
    }
    leakage_power () {
      when : "!A1&!A2&!B1&CLK";
      value : 549.0;
    }
  }
  cell (dom_ao21_1_mixed) {
    leakage_power () {
      when : "A1&A2&!B1&CLK";
      value : 8.0;
    }
    leakage_power () {
      when : "!A1&!A2&B1&CLK";
      value : 8.03;
    }
    leakage_power () {
      when : "!A1&!A2&!B1&CLK";
      value : 500.0;
    }
  }
}
