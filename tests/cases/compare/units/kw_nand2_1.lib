library (kw_nand2_1_typ) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  voltage_map (VPW, 0);
  lu_table_template (DELAY_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("5.0, 30.0");
    index_2 ("100.0, 200.0, 400.0");
  }
  power_lut_template (ENERGY_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("5.0, 30.0");
    index_2 ("100.0, 200.0, 400.0");
  }
  cell (kw_nand2_1) {
    area : 12.7008;
    cell_leakage_power : 0.00225;
    leakage_power () {
      when : "!A&!B";
      value : 0.0005;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0015;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.003;
    }
    leakage_power () {
      when : "A&B";
      value : 0.004;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pg_pin (VPW) {
      pg_type : pwell;
      voltage_name : VPW;
    }
    pin (A) {
      direction : input;
      capacitance : 4.7;
      rise_capacitance : 4.8;
      fall_capacitance : 4.6;
    }
    pin (B) {
      direction : input;
      capacitance : 4.9;
      rise_capacitance : 5.0;
      fall_capacitance : 4.8;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "91.0, 132.0, 214.0", \
            "246.0, 292.0, 384.0" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "75.0, 95.0, 135.0", \
            "300.0, 320.0, 360.0" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "70.5, 101.0, 162.0", \
            "198.0, 231.0, 297.0" \
          );
        }
        fall_transition (DELAY_2x3) {
          values ( \
            "58.0, 73.0, 103.0", \
            "233.0, 248.0, 278.0" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "96.0, 137.0, 219.0", \
            "251.0, 297.0, 389.0" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "80.0, 100.0, 140.0", \
            "305.0, 325.0, 365.0" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "75.5, 106.0, 167.0", \
            "203.0, 236.0, 302.0" \
          );
        }
        fall_transition (DELAY_2x3) {
          values ( \
            "63.0, 78.0, 108.0", \
            "238.0, 253.0, 283.0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ENERGY_2x3) {
          values ( \
            "11.75, 13.75, 17.75", \
            "10.5, 12.5, 16.5" \
          );
        }
        fall_power (ENERGY_2x3) {
          values ( \
            "12.8, 13.8, 15.8", \
            "11.8, 12.8, 14.8" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ENERGY_2x3) {
          values ( \
            "16.75, 18.75, 22.75", \
            "15.5, 17.5, 21.5" \
          );
        }
        fall_power (ENERGY_2x3) {
          values ( \
            "17.8, 18.8, 20.8", \
            "16.8, 17.8, 19.8" \
          );
        }
      }
    }
  }
}
