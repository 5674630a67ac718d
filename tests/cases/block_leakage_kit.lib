library (kit_case) {
  delay_model : table_lookup;
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 125;
  nom_voltage : 1.08;
  cell (sg13g2_tiehi) {
    cell_leakage_power : 5;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (sg13g2_tielo) {
    cell_leakage_power : 7;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
  cell (sg13g2_inv_4) {
    cell_leakage_power : 35;
    leakage_power () {
      value : 40;
      when : "A&!Y";
    }
    leakage_power () {
      value : 30;
      when : "!A&Y";
    }
  }
  cell (sg13g2_lgcp_1) {
    cell_leakage_power : 380;
    leakage_power () {
      value : 300;
      when : "!CLK&GATE&!GCLK";
    }
    leakage_power () {
      value : 400;
      when : "CLK&GATE&GCLK";
    }
    leakage_power () {
      value : 350;
      when : "!GATE&!GCLK";
    }
  }
  cell (sg13g2_inv_1) {
    cell_leakage_power : 12;
    leakage_power () {
      value : 11;
      when : "A&!Y";
    }
    leakage_power () {
      value : 13;
      when : "!A&Y";
    }
  }
  cell (sg13g2_a22oi_1) {
    cell_leakage_power : 55;
    leakage_power () {
      value : 60;
      when : "A1&A2&!B1&!B2&!Y";
    }
    leakage_power () {
      value : 70;
      when : "A1*!A2*B1*B2*!Y";
    }
    leakage_power () {
      value : 50;
      when : "!A1&!A2&!B1&!B2&Y";
    }
  }
  cell (sg13g2_nand2_1) {
    cell_leakage_power : 22;
    leakage_power () {
      value : 23;
      when : "!A&!B";
    }
    leakage_power () {
      value : 21;
      when : "!A&B";
    }
    leakage_power () {
      value : 24;
      when : "A*!B";
    }
    leakage_power () {
      value : 25;
      when : "A*B";
    }
  }
  cell (sg13g2_and2_1) {
    cell_leakage_power : 33;
    leakage_power () {
      value : 32;
      when : "!A&!B";
    }
    leakage_power () {
      value : 31;
      when : "!A&B";
    }
    leakage_power () {
      value : 34;
      when : "A&!B";
    }
    leakage_power () {
      value : 35;
      when : "A&B";
    }
  }
  cell (sg13g2_buf_4) {
    cell_leakage_power : 43;
    leakage_power () {
      value : 41;
      when : "!A";
    }
    leakage_power () {
      value : 45;
      when : "A";
    }
  }
}
