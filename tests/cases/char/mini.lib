/* Hand-made two-cell library for the gate tests of tests/char (not a characterization). */
library ("mini__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    lu_table_template ("del_4x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4, 5");
    }
    power_lut_template ("pwr_4x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4, 5");
    }
    cell ("mini_inv") {
        area : 2.3;
        cell_leakage_power : 0.02;
        leakage_power () {
            value : 0.008;
            when : "!A";
        }
        leakage_power () {
            value : 0.02;
            when : "A";
        }
        pin ("A") {
            capacitance : 0.0025;
            direction : "input";
            fall_capacitance : 0.0023;
            max_transition : 0.3;
            rise_capacitance : 0.0025;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("pwr_4x5") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ( \
                        "0.00048, -0.00114, -0.006, -0.0141, -0.0303", \
                        "0.00068, -0.00094, -0.0058, -0.0139, -0.0301", \
                        "0.00138, -0.00024, -0.0051, -0.0132, -0.0294", \
                        "0.00338, 0.00176, -0.0031, -0.0112, -0.0274");
                }
                related_pin : "A";
                rise_power ("pwr_4x5") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ( \
                        "0.00772, 0.00934, 0.0142, 0.0223, 0.0385", \
                        "0.00792, 0.00954, 0.0144, 0.0225, 0.0387", \
                        "0.00862, 0.01024, 0.0151, 0.0232, 0.0394", \
                        "0.01062, 0.01224, 0.0171, 0.0252, 0.0414");
                }
            }
            /* where the slowest edge (rise_transition at input transition 0.3) reaches
               max_transition: 0.25 ns at 0.01 pF, 0.41 ns at 0.02 pF -> 0.013125 pF */
            max_capacitance : 0.013125;
            max_transition : 0.3;
            timing () {
                cell_fall ("del_4x5") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ( \
                        "0.019, 0.025, 0.043, 0.073, 0.133", \
                        "0.025, 0.031, 0.049, 0.079, 0.139", \
                        "0.046, 0.052, 0.07, 0.1, 0.16", \
                        "0.106, 0.112, 0.13, 0.16, 0.22");
                }
                cell_rise ("del_4x5") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ( \
                        "0.035, 0.046, 0.079, 0.134, 0.244", \
                        "0.043, 0.054, 0.087, 0.142, 0.252", \
                        "0.071, 0.082, 0.115, 0.17, 0.28", \
                        "0.151, 0.162, 0.195, 0.25, 0.36");
                }
                fall_transition ("del_4x5") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ( \
                        "0.019, 0.028, 0.055, 0.1, 0.19", \
                        "0.023, 0.032, 0.059, 0.104, 0.194", \
                        "0.037, 0.046, 0.073, 0.118, 0.208", \
                        "0.077, 0.086, 0.113, 0.158, 0.248");
                }
                related_pin : "A";
                rise_transition ("del_4x5") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
                    values ( \
                        "0.0335, 0.0495, 0.0975, 0.1775, 0.3375", \
                        "0.0385, 0.0545, 0.1025, 0.1825, 0.3425", \
                        "0.056, 0.072, 0.12, 0.2, 0.36", \
                        "0.106, 0.122, 0.17, 0.25, 0.41");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("mini_tap") {
        area : 0.46;
        cell_leakage_power : 0;
        dont_touch : true;
        dont_use : true;
    }
}
