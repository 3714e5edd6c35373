/* uf_clkinv_4 with made-up tables, for the timed-paths tests */
library ("paths_inverter") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0);
  lu_table_template ("hand_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.005, 0.02");
  }

  cell ("uf_clkinv_4") {
    area : 8.7584;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0046;
      rise_capacitance : 0.0047;
      fall_capacitance : 0.0045;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("hand_3x3") {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0112, 0.0208, 0.0541", \
                  "0.0231, 0.0345, 0.0702", \
                  "0.0518, 0.0701, 0.1204");
        }
        cell_fall ("hand_3x3") {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0095, 0.0171, 0.0432", \
                  "0.0188, 0.0284, 0.0563", \
                  "0.0402, 0.0573, 0.0975");
        }
        rise_transition ("hand_3x3") {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0121, 0.0302, 0.0935", \
                  "0.0244, 0.0398, 0.1003", \
                  "0.0652, 0.0817, 0.1398");
        }
        fall_transition ("hand_3x3") {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0087, 0.0203, 0.0641", \
                  "0.0198, 0.0297, 0.0702", \
                  "0.0531, 0.0642, 0.1067");
        }
      }
    }
  }
}
