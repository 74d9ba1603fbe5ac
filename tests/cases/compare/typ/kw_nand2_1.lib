library (kw_nand2_1_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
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
  lu_table_template (DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.0234, 0.039");
  }
  power_lut_template (ENERGY_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (kw_nand2_1) {
    area : 12.7008;
    cell_leakage_power : 2.25;
    leakage_power () {
      when : "!A&!B";
      value : 0.5;
    }
    leakage_power () {
      when : "!A&B";
      value : 1.5;
    }
    leakage_power () {
      when : "A&!B";
      value : 3.0;
    }
    leakage_power () {
      when : "A&B";
      value : 4.0;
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
      capacitance : 0.0047;
      rise_capacitance : 0.0048;
      fall_capacitance : 0.0046;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0049;
      rise_capacitance : 0.005;
      fall_capacitance : 0.0048;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0648332, 0.20356088, 0.3001748", \
            "0.095948, 0.2381432, 0.337172", \
            "0.1584188, 0.30757592, 0.4114532" \
          );
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.03832, 0.23992, 0.38032", \
            "0.0538, 0.2554, 0.3958", \
            "0.08488, 0.28648, 0.42688" \
          );
        }
        cell_fall (DELAY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0490766, 0.16324044, 0.2427474", \
            "0.072374, 0.1882716, 0.268986", \
            "0.1191494, 0.23852796, 0.3216666" \
          );
        }
        fall_transition (DELAY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.02949, 0.18629, 0.29549", \
            "0.0411, 0.1979, 0.3071", \
            "0.06441, 0.22121, 0.33041" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0698332, 0.20856088, 0.3051748", \
            "0.100948, 0.2431432, 0.342172", \
            "0.1634188, 0.31257592, 0.4164532" \
          );
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04332, 0.24492, 0.38532", \
            "0.0588, 0.2604, 0.4008", \
            "0.08988, 0.29148, 0.43188" \
          );
        }
        cell_fall (DELAY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0540766, 0.16824044, 0.2477474", \
            "0.077374, 0.1932716, 0.273986", \
            "0.1241494, 0.24352796, 0.3266666" \
          );
        }
        fall_transition (DELAY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.03449, 0.19129, 0.30049", \
            "0.0461, 0.2029, 0.3121", \
            "0.06941, 0.22621, 0.33541" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ENERGY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.011882, 0.010762, 0.009982", \
            "0.01343, 0.01231, 0.01153", \
            "0.016538, 0.015418, 0.014638" \
          );
        }
        fall_power (ENERGY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.012926, 0.01203, 0.011406", \
            "0.0137, 0.012804, 0.01218", \
            "0.015254, 0.014358, 0.013734" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ENERGY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.016882, 0.015762, 0.014982", \
            "0.01843, 0.01731, 0.01653", \
            "0.021538, 0.020418, 0.019638" \
          );
        }
        fall_power (ENERGY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.017926, 0.01703, 0.016406", \
            "0.0187, 0.017804, 0.01718", \
            "0.020254, 0.019358, 0.018734" \
          );
        }
      }
    }
  }
}
