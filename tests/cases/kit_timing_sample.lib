library ("sample_tt") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("sample_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.0200000000, 0.1200000000", \
                        "0.0400000000, 0.1600000000");
                }
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.0100000000, 0.1000000000", \
                        "0.0300000000, 0.1200000000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.0100000000, 0.2000000000", \
                        "0.0200000000, 0.2200000000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.0100000000, 0.1000000000", \
                        "0.0200000000, 0.1200000000");
                }
            }
        }
    }
    cell ("sample_select") {
        pin ("S") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.1000000000, 0.1000000000", \
                        "0.1000000000, 0.1000000000");
                }
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.1000000000, 0.1000000000", \
                        "0.1000000000, 0.1000000000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.1000000000, 0.1000000000", \
                        "0.1000000000, 0.1000000000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.1000000000, 0.1000000000", \
                        "0.1000000000, 0.1000000000");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.2000000000, 0.2000000000", \
                        "0.2000000000, 0.2000000000");
                }
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.2000000000, 0.2000000000", \
                        "0.2000000000, 0.2000000000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.2000000000, 0.2000000000", \
                        "0.2000000000, 0.2000000000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.2000000000, 0.2000000000", \
                        "0.2000000000, 0.2000000000");
                }
            }
        }
    }
    cell ("sample_tristate") {
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0020000000;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0030000000, 0.0130000000");
                    values("0.0200000000, 0.1200000000", \
                        "0.0400000000, 0.1600000000");
                }
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0030000000, 0.0130000000");
                    values("0.0100000000, 0.1000000000", \
                        "0.0300000000, 0.1200000000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0030000000, 0.0130000000");
                    values("0.0100000000, 0.2000000000", \
                        "0.0200000000, 0.2200000000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0030000000, 0.0130000000");
                    values("0.0100000000, 0.1000000000", \
                        "0.0200000000, 0.1200000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0030000000, 0.0130000000");
                    values("0.0400000000, 0.0600000000", \
                        "0.0800000000, 0.1000000000");
                }
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0030000000, 0.0130000000");
                    values("0.0300000000, 0.0300000000", \
                        "-0.0100000000, -0.0100000000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
            }
        }
    }
    cell ("sample_other") {
        pin ("A") {
            direction : "input";
        }
    }
}
