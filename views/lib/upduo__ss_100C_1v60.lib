library ("upduo__ss_100C_1v60") {
    /* Written by flow/char/characterize.py from extracted R+C netlists; do not edit.
       Corner ss_100C_1v60: models ss, 100 C, VPWR = VPB = 1.6 V.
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6;
        process : 1;
        temperature : 100;
        tree_type : "balanced_tree";
    }
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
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
    voltage_map ("VPB", 1.6);
    voltage_map ("VPWR", 1.6);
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
        cell_leakage_power : 2.421607;
        leakage_power () {
            value : 0.009172385;
            when : "!A";
        }
        leakage_power () {
            value : 2.421607;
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
            capacitance : 0.002887194;
            direction : "input";
            fall_capacitance : 0.002804469;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002887194;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "-0.001386127, -0.002330561, -0.004820967, -0.01130051, -0.02796112, -0.07062189, -0.1797584", \
                        "-0.001554831, -0.002473458, -0.004918333, -0.01135184, -0.02798398, -0.07063135, -0.1797622", \
                        "-0.001758567, -0.002670706, -0.005080625, -0.01145251, -0.02803303, -0.07065242, -0.1797709", \
                        "-0.001899461, -0.002840076, -0.005269154, -0.01160868, -0.0281241, -0.07069484, -0.1797887", \
                        "-0.001826212, -0.002822237, -0.005339097, -0.01174781, -0.02824848, -0.07076516, -0.1798205", \
                        "-0.00120629, -0.00229586, -0.004978007, -0.01160256, -0.02826627, -0.07081797, -0.1798523", \
                        "0.000832513, -0.0004093814, -0.003395669, -0.01048736, -0.02765562, -0.07056772, -0.179757");
                }
                related_pin : "A";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007412772, 0.008477028, 0.01110847, 0.01769402, 0.03441165, 0.0770986, 0.1862461", \
                        "0.007250052, 0.008324836, 0.01099167, 0.01762666, 0.03438093, 0.07708676, 0.1862429", \
                        "0.007116868, 0.008171828, 0.01083472, 0.01750858, 0.03431677, 0.07705828, 0.1862317", \
                        "0.007106308, 0.008123044, 0.01072842, 0.01737098, 0.03421149, 0.07700244, 0.1862061", \
                        "0.007339396, 0.008314308, 0.01083717, 0.01736154, 0.03412541, 0.0769266, 0.1861661", \
                        "0.008135892, 0.00905386, 0.01146596, 0.0178025, 0.03432381, 0.07695396, 0.1861453", \
                        "0.01032548, 0.01114562, 0.0133745, 0.01941402, 0.03549405, 0.0776018, 0.1864077");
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
                        "0.02502022, 0.02976897, 0.04152268, 0.07098601, 0.1458369, 0.3369995, 0.8258148", \
                        "0.0298883, 0.03473491, 0.04666722, 0.07631683, 0.1512858, 0.3425048, 0.8313436", \
                        "0.0417459, 0.04690006, 0.05891751, 0.08878307, 0.1639501, 0.3552803, 0.8441691", \
                        "0.06080557, 0.06916733, 0.08619988, 0.1180152, 0.1933305, 0.3848117, 0.8737832", \
                        "0.08839295, 0.1016054, 0.1286488, 0.1779688, 0.26174, 0.4531469, 0.9421514", \
                        "0.1276911, 0.1482878, 0.1906755, 0.2685855, 0.3991751, 0.6117855, 1.100204", \
                        "0.1828219, 0.2143337, 0.2796955, 0.4011055, 0.6068409, 0.9354939, 1.466625");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03273902, 0.03996122, 0.05778159, 0.1022793, 0.2150999, 0.5030775, 1.239375", \
                        "0.03710732, 0.04436193, 0.06235678, 0.107128, 0.2201611, 0.5082502, 1.244597", \
                        "0.04879944, 0.05585691, 0.07373006, 0.1186604, 0.2319843, 0.5202784, 1.256726", \
                        "0.06952134, 0.08013646, 0.1015901, 0.1462219, 0.2596043, 0.5481398, 1.284757", \
                        "0.09541016, 0.1125535, 0.1472405, 0.2094459, 0.3244664, 0.6128085, 1.349527", \
                        "0.1244668, 0.1507294, 0.2053704, 0.3055651, 0.4703824, 0.7635637, 1.499504", \
                        "0.153378, 0.1910705, 0.2716335, 0.4263086, 0.6906109, 1.10493, 1.848046");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01753992, 0.02353064, 0.03890046, 0.07826753, 0.1790014, 0.4366804, 1.095766", \
                        "0.01753786, 0.02353128, 0.03890014, 0.07826694, 0.1790018, 0.4366801, 1.095766", \
                        "0.02096556, 0.02567957, 0.03936599, 0.07826801, 0.1790016, 0.4366821, 1.095767", \
                        "0.03432298, 0.03965635, 0.05084452, 0.08215506, 0.1790032, 0.436687, 1.095774", \
                        "0.05794926, 0.06596676, 0.08249587, 0.1139271, 0.1906184, 0.4366857, 1.095777", \
                        "0.1004491, 0.1127334, 0.1378914, 0.1844772, 0.2663465, 0.4626963, 1.095779", \
                        "0.1790311, 0.1980013, 0.2367002, 0.3077632, 0.4296628, 0.6352237, 1.146579");
                }
                related_pin : "A";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02962739, 0.03967724, 0.06537188, 0.1310568, 0.2990149, 0.7285787, 1.827284", \
                        "0.02963026, 0.03967751, 0.06537266, 0.1310578, 0.2990162, 0.7285776, 1.827287", \
                        "0.03246005, 0.04102509, 0.06538616, 0.1310583, 0.2990158, 0.7285781, 1.827286", \
                        "0.05037819, 0.05736638, 0.07532779, 0.1325714, 0.2990194, 0.7285826, 1.827285", \
                        "0.08180171, 0.09322864, 0.1163492, 0.1619486, 0.3040829, 0.7285869, 1.827292", \
                        "0.1324684, 0.1512834, 0.1889172, 0.2552004, 0.3741138, 0.7388817, 1.827294", \
                        "0.2153473, 0.2440512, 0.3042619, 0.413631, 0.5889036, 0.8938831, 1.843478");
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
