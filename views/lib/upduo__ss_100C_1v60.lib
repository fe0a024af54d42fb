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
        cell_leakage_power : 2.421675;
        leakage_power () {
            value : 0.009272355;
            when : "!A";
        }
        leakage_power () {
            value : 2.421675;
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
            capacitance : 0.0024414;
            direction : "input";
            fall_capacitance : 0.002359031;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024414;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "-0.001177556, -0.002121892, -0.004612876, -0.01109338, -0.02775468, -0.07041578, -0.1795524", \
                        "-0.00135362, -0.002270543, -0.004713852, -0.0111468, -0.02777898, -0.07042646, -0.1795574", \
                        "-0.001563313, -0.002473327, -0.004880239, -0.01124977, -0.02782926, -0.07044833, -0.1795667", \
                        "-0.001707326, -0.002646465, -0.005072764, -0.01140887, -0.02792196, -0.07049166, -0.1795851", \
                        "-0.001635815, -0.002630934, -0.005145919, -0.0115515, -0.02804883, -0.07056345, -0.1796178", \
                        "-0.001016079, -0.002105452, -0.004786785, -0.01140942, -0.02807002, -0.07061873, -0.1796514", \
                        "0.001027084, -0.0002157465, -0.003203092, -0.01029515, -0.02746235, -0.07037198, -0.179559");
                }
                related_pin : "A";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007196529, 0.008263377, 0.01089768, 0.01748522, 0.03420365, 0.07689123, 0.1860397", \
                        "0.007029329, 0.008106593, 0.01077709, 0.01741546, 0.03417165, 0.07687827, 0.1860349", \
                        "0.006893969, 0.007950305, 0.01061608, 0.01729402, 0.03410541, 0.07684867, 0.1860221", \
                        "0.006883521, 0.007900673, 0.01050727, 0.01715274, 0.03399709, 0.07679107, 0.1859965", \
                        "0.007117777, 0.008092529, 0.01061544, 0.01714074, 0.03390717, 0.07671203, 0.1859533", \
                        "0.007917281, 0.008834497, 0.01124565, 0.01758138, 0.03410301, 0.07673539, 0.1859309", \
                        "0.0101137, 0.01093237, 0.01315914, 0.0191961, 0.03527389, 0.07738051, 0.1861869");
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
                        "0.02497085, 0.02969669, 0.04138752, 0.07068927, 0.1451314, 0.3352526, 0.8214062", \
                        "0.02983061, 0.03465877, 0.04653482, 0.07602778, 0.1505898, 0.340768, 0.8269457", \
                        "0.04166312, 0.04682076, 0.05878522, 0.08849812, 0.1632609, 0.3535513, 0.8397795", \
                        "0.0606244, 0.06899267, 0.08601803, 0.1177392, 0.1926521, 0.3830948, 0.8694059", \
                        "0.0880583, 0.101283, 0.1283201, 0.1775723, 0.2610881, 0.4514562, 0.9378006", \
                        "0.1271087, 0.1477315, 0.1901212, 0.2679424, 0.398271, 0.6101598, 1.095917", \
                        "0.1818975, 0.2134423, 0.2788065, 0.4001046, 0.6054771, 0.9333524, 1.462486");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03228155, 0.0394683, 0.05718267, 0.1013834, 0.213423, 0.4993895, 1.23054", \
                        "0.03666765, 0.04388162, 0.06176904, 0.1062464, 0.2185011, 0.5045808, 1.235781", \
                        "0.04840117, 0.05540495, 0.07315884, 0.1177911, 0.2303395, 0.516627, 1.24793", \
                        "0.06898643, 0.07960026, 0.1010294, 0.1453835, 0.2579871, 0.5445192, 1.275993", \
                        "0.09467933, 0.1118227, 0.1464731, 0.2085453, 0.3229132, 0.6092537, 1.340833", \
                        "0.1234676, 0.1497274, 0.2043138, 0.3043159, 0.468678, 0.760159, 1.490971", \
                        "0.1520127, 0.1896949, 0.2701878, 0.424582, 0.6882243, 1.101268, 1.839852");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01734872, 0.02331442, 0.03861188, 0.07778486, 0.1780147, 0.4343985, 1.090173", \
                        "0.0173499, 0.02331484, 0.03861268, 0.07778562, 0.178015, 0.4343977, 1.09017", \
                        "0.02082171, 0.02549747, 0.03909448, 0.07778572, 0.1780153, 0.4343996, 1.090168", \
                        "0.03416045, 0.03948611, 0.05064514, 0.08172822, 0.1780189, 0.4344007, 1.090168", \
                        "0.0577182, 0.06573498, 0.08223632, 0.1135921, 0.1897764, 0.4344014, 1.090173", \
                        "0.1001099, 0.1124006, 0.1375137, 0.1840066, 0.2656522, 0.460721, 1.090186", \
                        "0.1785037, 0.1974955, 0.2361757, 0.3071024, 0.4286999, 0.6336403, 1.141661");
                }
                related_pin : "A";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02918251, 0.0391908, 0.06478321, 0.1302163, 0.2975431, 0.725497, 1.820092", \
                        "0.02918429, 0.03919068, 0.06478404, 0.1302169, 0.297543, 0.7254949, 1.820086", \
                        "0.03207906, 0.04057971, 0.064793, 0.1302172, 0.2975452, 0.7254976, 1.820086", \
                        "0.05001949, 0.05705296, 0.07485642, 0.1317851, 0.2975456, 0.7255037, 1.820094", \
                        "0.08126328, 0.09271444, 0.1158525, 0.1613533, 0.3027574, 0.7255079, 1.820089", \
                        "0.1316927, 0.1505269, 0.1881731, 0.2544363, 0.3731262, 0.7361101, 1.82011", \
                        "0.2142823, 0.2430141, 0.3031963, 0.4124378, 0.5875154, 0.8918604, 1.836898");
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
