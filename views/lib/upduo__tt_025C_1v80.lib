library ("upduo__tt_025C_1v80") {
    /* Written by flow/char/characterize.py from extracted R+C netlists; do not edit.
       Corner tt_025C_1v80: models tt, 25 C, VPWR = VPB = 1.8 V.
       Delays: 50 % input to 50 % output.  Transitions: 20-80 % time of the output edge,
       slew_derate_from_library 1.0 (table value = measured 20-80 % time); input ramps are
       linear with that 20-80 % time.  Loads: an ideal capacitor on the output.
       Pin capacitance: charge into the input pin while its ramp runs (0 to 100 % of the swing)
       divided by the swing, at input transition index_1[3] and load index_2[3]
       (0-based); rise_capacitance on the rising edge, fall_capacitance on the falling edge,
       capacitance = max(rise_capacitance, fall_capacitance).
       Internal power (pJ per output transition): energy from VPWR+VPB over the edge's window,
       static current removed, minus 1/2 C_load V^2 (the load's share is switching power).
       Leakage (nW): DC power of all sources per input state; cell_leakage_power = max over states.
       Area: placement boundary width x height.
       max_transition = largest index_1, max_capacitance = largest index_2 (the characterized range). */
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000, "pf");
    revision : 1.0000000;
    default_cell_leakage_power : 0.0000000;
    default_fanout_load : 1.0000000;
    default_inout_pin_cap : 0.0000000;
    default_input_pin_cap : 0.0000000;
    default_output_pin_cap : 0.0000000;
    default_max_transition : 1.5;
    default_leakage_power_density : 0.0000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_fall : 50.000000;
    output_threshold_pct_fall : 50.000000;
    slew_lower_threshold_pct_fall : 20.000000;
    slew_upper_threshold_pct_fall : 80.000000;
    input_threshold_pct_rise : 50.000000;
    output_threshold_pct_rise : 50.000000;
    slew_lower_threshold_pct_rise : 20.000000;
    slew_upper_threshold_pct_rise : 80.000000;
    slew_derate_from_library : 1.0000000;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("upduo_del_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("upduo_pwr_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("upd_inv_1") {
        area : 5.6304;
        cell_leakage_power : 0.4322182;
        leakage_power () {
            value : 0.003411137;
            when : "!A";
        }
        leakage_power () {
            value : 0.4322182;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.002985517;
            direction : "input";
            fall_capacitance : 0.002867;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002985517;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "-0.001991071, -0.003174612, -0.006309737, -0.01449636, -0.03557457, -0.08956301, -0.2276856", \
                        "-0.00221397, -0.003372124, -0.006451975, -0.01457433, -0.03560987, -0.08957761, -0.2276914", \
                        "-0.002443427, -0.003609566, -0.006665586, -0.01471773, -0.03568286, -0.08960945, -0.2277044", \
                        "-0.002526623, -0.00374701, -0.006861944, -0.01491078, -0.03580713, -0.08966982, -0.2277299", \
                        "-0.00212087, -0.003464434, -0.006764059, -0.01498419, -0.03593067, -0.089752, -0.2277686", \
                        "-0.0003107022, -0.00187679, -0.005603093, -0.01436693, -0.03572324, -0.08971936, -0.2277682", \
                        "0.00494535, 0.003096642, -0.001269024, -0.01123636, -0.03398868, -0.08890193, -0.2274062");
                }
                related_pin : "A";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.009079628, 0.01045668, 0.0138412, 0.02223253, 0.04342701, 0.09747016, 0.2356199", \
                        "0.00886712, 0.01022792, 0.01363078, 0.02209123, 0.04335609, 0.09744136, 0.2356091", \
                        "0.008782358, 0.01009144, 0.01343242, 0.02189089, 0.04322523, 0.09737656, 0.2355839", \
                        "0.008957732, 0.01020936, 0.0134416, 0.02177083, 0.04306683, 0.09727216, 0.2355317", \
                        "0.009687092, 0.01087183, 0.01397044, 0.02207395, 0.04311723, 0.09720556, 0.2354741", \
                        "0.01176665, 0.0128417, 0.0157393, 0.02350855, 0.04405665, 0.09762676, 0.2355965", \
                        "0.0171788, 0.01806127, 0.0205903, 0.02778931, 0.04751247, 0.09995776, 0.2368097");
                }
            }
            max_capacitance : 0.14;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01747792, 0.02068164, 0.02857029, 0.04826264, 0.09821035, 0.2257256, 0.5517687", \
                        "0.02197907, 0.02521587, 0.03319976, 0.05301658, 0.1030516, 0.2306102, 0.556672", \
                        "0.03011352, 0.03478195, 0.04428348, 0.06418885, 0.1143267, 0.2419549, 0.5680502", \
                        "0.03991956, 0.04722304, 0.06214966, 0.08945685, 0.14059, 0.2682236, 0.5943409", \
                        "0.05027846, 0.06138012, 0.08434133, 0.1268843, 0.1989535, 0.3292214, 0.655124", \
                        "0.05702987, 0.07365881, 0.1082204, 0.1730626, 0.2847217, 0.4660402, 0.7960826", \
                        "0.04832497, 0.0727988, 0.1241373, 0.2213412, 0.3910841, 0.6713786, 1.117611");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02545273, 0.03125872, 0.04552265, 0.08086323, 0.1700681, 0.3974744, 0.9787569", \
                        "0.02983479, 0.03553944, 0.04981723, 0.08537568, 0.1748276, 0.4023845, 0.983737", \
                        "0.04097744, 0.04703503, 0.06095142, 0.09638702, 0.1860385, 0.4138257, 0.9953107", \
                        "0.05732665, 0.06691155, 0.08641174, 0.1232712, 0.2125572, 0.4404396, 1.022092", \
                        "0.07946423, 0.09395876, 0.1240538, 0.1794712, 0.2756334, 0.5026566, 1.084139", \
                        "0.1117344, 0.1320196, 0.1756686, 0.2600239, 0.4053129, 0.6489944, 1.228519", \
                        "0.1638812, 0.1914128, 0.2513075, 0.3713253, 0.5911294, 0.9554938, 1.566439");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01121866, 0.01517027, 0.025313, 0.05129844, 0.1177906, 0.2878783, 0.7229263", \
                        "0.01186725, 0.01541051, 0.02531402, 0.05129872, 0.1177906, 0.2878781, 0.7229298", \
                        "0.01804522, 0.02122435, 0.02864772, 0.05174666, 0.1177918, 0.287878, 0.7229285", \
                        "0.02966565, 0.03430476, 0.04393594, 0.06300446, 0.119706, 0.2878812, 0.7229275", \
                        "0.05016333, 0.05709281, 0.07147198, 0.0984429, 0.147674, 0.2921137, 0.7229307", \
                        "0.08840487, 0.09854005, 0.1196241, 0.1596727, 0.2300402, 0.35505, 0.7299295", \
                        "0.1633378, 0.1780213, 0.2089137, 0.2674588, 0.3715515, 0.5481411, 0.8649453");
                }
                related_pin : "A";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02251631, 0.03052819, 0.05100483, 0.1033339, 0.2371251, 0.5792967, 1.454464", \
                        "0.02256273, 0.03053347, 0.05100539, 0.1033341, 0.2371259, 0.5792977, 1.454463", \
                        "0.02813891, 0.03420908, 0.05199053, 0.1033351, 0.2371262, 0.5792968, 1.454467", \
                        "0.04441318, 0.0515716, 0.06609528, 0.1082618, 0.2371298, 0.5792996, 1.454473", \
                        "0.06968379, 0.08070191, 0.1029733, 0.1440425, 0.2498859, 0.5793045, 1.45448", \
                        "0.1105611, 0.126849, 0.1614058, 0.2248889, 0.3323768, 0.6059672, 1.454488", \
                        "0.1869471, 0.2081958, 0.2559404, 0.3522253, 0.5188644, 0.7898363, 1.504316");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("upd_tap_1") {
        area : 1.8768;
        cell_leakage_power : 0;
        /* physical cell: no signal pins, no timing; leakage measured like any cell */
        dont_touch : true;
        dont_use : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
