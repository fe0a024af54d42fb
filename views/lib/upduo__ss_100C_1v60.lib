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
       Dual-rail cells (pins BASE_T / BASE_F, docs/conventions.md): legal states only, never
       both rails of a pair at 1.  A timing arc's side inputs hold a valid code (exactly one rail
       of each other pair at 1) and the switching pin's partner rail is 0, so the pin's pair
       goes spacer <-> code; leakage is given for every legal state (no pair at 1/1; the
       spacer included).
       Every output is loaded in every bench: in a timing and power bench the output not
       measured carries the same capacitor as the measured one; in the leakage benches each
       output carries the largest load.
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
            value : 0.009272372;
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
                        "-0.00117758, -0.002121916, -0.004612892, -0.01109339, -0.02775468, -0.07041578, -0.1795524", \
                        "-0.001353679, -0.002270585, -0.004713873, -0.0111468, -0.02777898, -0.07042645, -0.1795574", \
                        "-0.001563316, -0.002473334, -0.00488025, -0.01124977, -0.02782926, -0.07044833, -0.1795667", \
                        "-0.001707326, -0.002646465, -0.005072767, -0.01140887, -0.02792196, -0.07049166, -0.1795851", \
                        "-0.001635815, -0.002630932, -0.005145918, -0.0115515, -0.02804883, -0.07056345, -0.1796178", \
                        "-0.001016079, -0.002105452, -0.004786785, -0.01140942, -0.02807002, -0.07061873, -0.1796514", \
                        "0.001027084, -0.0002157465, -0.003203092, -0.01029515, -0.02746235, -0.07037198, -0.179559");
                }
                related_pin : "A";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007196417, 0.008263297, 0.01089767, 0.01748522, 0.03420365, 0.07689123, 0.1860397", \
                        "0.007029217, 0.008106497, 0.01077703, 0.01741546, 0.03417149, 0.07687827, 0.1860349", \
                        "0.006893969, 0.007950321, 0.01061611, 0.01729402, 0.03410541, 0.07684867, 0.1860221", \
                        "0.006883505, 0.007900673, 0.01050727, 0.01715274, 0.03399709, 0.07679107, 0.1859965", \
                        "0.007117761, 0.008092513, 0.01061544, 0.01714074, 0.03390717, 0.07671203, 0.1859533", \
                        "0.007917265, 0.008834497, 0.01124565, 0.01758138, 0.03410301, 0.07673539, 0.1859309", \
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
                        "0.02497072, 0.0296966, 0.04138746, 0.07068922, 0.1451313, 0.3352526, 0.8214062", \
                        "0.02983046, 0.03465859, 0.04653464, 0.07602763, 0.1505897, 0.3407679, 0.8269456", \
                        "0.04166301, 0.04682068, 0.05878515, 0.08849803, 0.1632608, 0.3535512, 0.8397794", \
                        "0.06062434, 0.06899263, 0.086018, 0.1177392, 0.1926521, 0.3830948, 0.8694059", \
                        "0.08805828, 0.101283, 0.12832, 0.1775723, 0.2610881, 0.4514562, 0.9378006", \
                        "0.1271087, 0.1477315, 0.1901212, 0.2679424, 0.398271, 0.6101598, 1.095917", \
                        "0.1818975, 0.2134423, 0.2788065, 0.4001046, 0.6054771, 0.9333524, 1.462486");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03228098, 0.03946795, 0.0571825, 0.1013833, 0.2134229, 0.4993895, 1.23054", \
                        "0.03666682, 0.04388094, 0.06176846, 0.1062459, 0.2185007, 0.5045804, 1.23578", \
                        "0.04840117, 0.05540491, 0.07315881, 0.1177911, 0.2303396, 0.516627, 1.24793", \
                        "0.06898622, 0.0796001, 0.1010293, 0.1453834, 0.257987, 0.5445191, 1.275992", \
                        "0.09467909, 0.1118226, 0.146473, 0.2085452, 0.3229132, 0.6092537, 1.340833", \
                        "0.1234675, 0.1497273, 0.2043138, 0.3043159, 0.468678, 0.760159, 1.490971", \
                        "0.1520127, 0.1896949, 0.2701878, 0.424582, 0.6882243, 1.101268, 1.839852");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01734891, 0.02331484, 0.0386119, 0.07778497, 0.1780147, 0.4343985, 1.090173", \
                        "0.01735013, 0.02331481, 0.0386127, 0.07778566, 0.1780151, 0.4343977, 1.09017", \
                        "0.02082174, 0.02549767, 0.0390946, 0.07778571, 0.1780153, 0.4343996, 1.090168", \
                        "0.03416051, 0.03948614, 0.05064523, 0.08172824, 0.1780189, 0.4344007, 1.090168", \
                        "0.05771822, 0.06573499, 0.08223633, 0.1135921, 0.1897764, 0.4344014, 1.090173", \
                        "0.1001099, 0.1124006, 0.1375137, 0.1840066, 0.2656522, 0.460721, 1.090186", \
                        "0.1785037, 0.1974955, 0.2361757, 0.3071024, 0.4286999, 0.6336403, 1.141661");
                }
                related_pin : "A";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02918273, 0.03919089, 0.06478342, 0.1302165, 0.2975432, 0.725497, 1.820092", \
                        "0.0291845, 0.03919087, 0.06478414, 0.1302171, 0.297543, 0.7254949, 1.820086", \
                        "0.03207911, 0.04057988, 0.06479331, 0.1302173, 0.2975452, 0.7254976, 1.820086", \
                        "0.05002007, 0.0570536, 0.07485658, 0.1317852, 0.2975456, 0.7255037, 1.820094", \
                        "0.08126359, 0.09271462, 0.1158526, 0.1613533, 0.3027574, 0.7255079, 1.820089", \
                        "0.1316929, 0.150527, 0.1881732, 0.2544364, 0.3731262, 0.7361101, 1.82011", \
                        "0.2142823, 0.2430142, 0.3031963, 0.4124378, 0.5875154, 0.8918604, 1.836898");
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

    cell ("upd_wddl_and2_1") {
        area : 18.768;
        cell_leakage_power : 7.286255;
        leakage_power () {
            value : 4.865424;
            when : "!A_T&!A_F&!B_T&!B_F";
        }
        leakage_power () {
            value : 3.961991;
            when : "!A_T&!A_F&!B_T&B_F";
        }
        leakage_power () {
            value : 4.868482;
            when : "!A_T&!A_F&B_T&!B_F";
        }
        leakage_power () {
            value : 4.85841;
            when : "!A_T&A_F&!B_T&!B_F";
        }
        leakage_power () {
            value : 2.656846;
            when : "!A_T&A_F&!B_T&B_F";
        }
        leakage_power () {
            value : 4.861468;
            when : "!A_T&A_F&B_T&!B_F";
        }
        leakage_power () {
            value : 4.872848;
            when : "A_T&!A_F&!B_T&!B_F";
        }
        leakage_power () {
            value : 3.969412;
            when : "A_T&!A_F&!B_T&B_F";
        }
        leakage_power () {
            value : 7.286255;
            when : "A_T&!A_F&B_T&!B_F";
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
        pin ("A_T") {
            capacitance : 0.002548994;
            direction : "input";
            fall_capacitance : 0.002548994;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002515094;
        }
        pin ("A_F") {
            capacitance : 0.002656687;
            direction : "input";
            fall_capacitance : 0.002354181;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002656687;
        }
        pin ("B_T") {
            capacitance : 0.002622006;
            direction : "input";
            fall_capacitance : 0.002507687;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002622006;
        }
        pin ("B_F") {
            capacitance : 0.002639519;
            direction : "input";
            fall_capacitance : 0.002543594;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002639519;
        }
        pin ("X_T") {
            direction : "output";
            function : "(A_T&B_T)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01130248, 0.01039042, 0.007964581, 0.001552309, -0.01506977, -0.0577144, -0.1668447", \
                        "0.01120124, 0.01028981, 0.007866645, 0.001457381, -0.01516435, -0.05780988, -0.1669409", \
                        "0.01102442, 0.01010813, 0.007684997, 0.001286565, -0.01532424, -0.0579647, -0.1670939", \
                        "0.01081548, 0.009888149, 0.007462245, 0.001089925, -0.01548267, -0.05809891, -0.1672172", \
                        "0.01083621, 0.009890949, 0.007446405, 0.001081541, -0.01545139, -0.05803076, -0.1671295", \
                        "0.01144868, 0.01047882, 0.007998949, 0.001610581, -0.01490744, -0.05745102, -0.1665237", \
                        "0.01341696, 0.01241103, 0.009874517, 0.003425957, -0.01311849, -0.0556452, -0.1646904");
                }
                related_pin : "A_T";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.005799948, 0.0068423, 0.009473324, 0.0160819, 0.03280913, 0.07549192, 0.1846332", \
                        "0.00568318, 0.006725628, 0.009358204, 0.01597198, 0.03270321, 0.07538568, 0.184526", \
                        "0.005507612, 0.006548124, 0.009177708, 0.01579534, 0.03253649, 0.07522296, 0.1843628", \
                        "0.00531878, 0.006349628, 0.008965836, 0.01558222, 0.03234529, 0.0750516, 0.1841996", \
                        "0.005294604, 0.006310284, 0.008904364, 0.01550574, 0.03227905, 0.07501048, 0.1841724", \
                        "0.00575142, 0.0067487, 0.009310988, 0.01587662, 0.03263409, 0.0753748, 0.18455", \
                        "0.007481532, 0.008457196, 0.01097828, 0.01748542, 0.03419185, 0.0769092, 0.1860796");
                }
            }
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01317813, 0.01222793, 0.009740399, 0.003263647, -0.01340176, -0.05606821, -0.165208", \
                        "0.01309727, 0.0121489, 0.009665522, 0.003192498, -0.01347269, -0.0561403, -0.1652809", \
                        "0.01298225, 0.01203371, 0.009554735, 0.003091199, -0.01356862, -0.05623573, -0.1653769", \
                        "0.01285117, 0.01189861, 0.009423089, 0.002981089, -0.01365504, -0.056311, -0.1654487", \
                        "0.01288615, 0.01192413, 0.009442422, 0.003014951, -0.01358922, -0.05622305, -0.1653522", \
                        "0.01347031, 0.01249071, 0.009985542, 0.003545383, -0.01304684, -0.05566246, -0.1647842", \
                        "0.01538678, 0.01437811, 0.01182938, 0.005344897, -0.01127075, -0.05389244, -0.1630212");
                }
                related_pin : "B_T";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.005961484, 0.007002012, 0.009623804, 0.01619742, 0.03286401, 0.0754948, 0.1846076", \
                        "0.00586958, 0.006910044, 0.009532956, 0.01611214, 0.03278369, 0.07541416, 0.1845244", \
                        "0.005717244, 0.00675614, 0.009377132, 0.01596238, 0.03264657, 0.07528104, 0.18439", \
                        "0.00552022, 0.006552716, 0.009167964, 0.0157651, 0.03247905, 0.07513224, 0.184246", \
                        "0.005389644, 0.006412828, 0.00901766, 0.01562142, 0.03236801, 0.0750516, 0.184174", \
                        "0.005543116, 0.006548812, 0.009125772, 0.01570814, 0.03246769, 0.07518296, 0.1843228", \
                        "0.006718348, 0.007694796, 0.01021486, 0.01671566, 0.03341425, 0.0761244, 0.1852764");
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
                        "0.08805557, 0.09468584, 0.1093151, 0.1414127, 0.2169676, 0.4071151, 0.8928982", \
                        "0.09276422, 0.09939849, 0.1140406, 0.1461507, 0.221707, 0.411851, 0.8976311", \
                        "0.1041003, 0.1107201, 0.1253749, 0.1575389, 0.2331407, 0.4233051, 0.9090925", \
                        "0.131114, 0.1377432, 0.1524732, 0.1848171, 0.2605955, 0.4508611, 0.9366946", \
                        "0.177369, 0.1848067, 0.2009475, 0.2351375, 0.3119025, 0.502276, 0.9881515", \
                        "0.2366185, 0.2456337, 0.2643959, 0.3018899, 0.3815734, 0.5739851, 1.059763", \
                        "0.3019521, 0.3137208, 0.3375436, 0.3817147, 0.4668797, 0.6602462, 1.148149");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1042324, 0.113121, 0.1332764, 0.1792585, 0.2913093, 0.5761124, 1.304244", \
                        "0.1083678, 0.1172575, 0.137424, 0.1834392, 0.2955165, 0.5803193, 1.308444", \
                        "0.1188911, 0.1277672, 0.1479141, 0.1939531, 0.306093, 0.5909228, 1.319047", \
                        "0.1448936, 0.1537223, 0.1738102, 0.2198556, 0.332124, 0.6170759, 1.34525", \
                        "0.194545, 0.2038553, 0.22471, 0.2716078, 0.3840633, 0.6691317, 1.397386", \
                        "0.2690544, 0.2796804, 0.3022138, 0.350415, 0.4641127, 0.7500905, 1.478344", \
                        "0.3775041, 0.3915076, 0.4194342, 0.4723846, 0.5874805, 0.8739788, 1.603672");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02554061, 0.03149323, 0.04614312, 0.08314434, 0.1805001, 0.4355622, 1.090693", \
                        "0.02554902, 0.03149806, 0.04614423, 0.0831438, 0.1804988, 0.4355653, 1.090696", \
                        "0.02560282, 0.0315552, 0.04618754, 0.08315699, 0.1805029, 0.4355645, 1.090692", \
                        "0.02604453, 0.03195615, 0.04648215, 0.08329495, 0.1805279, 0.4355658, 1.090696", \
                        "0.03082858, 0.03672036, 0.05105119, 0.08685774, 0.1818489, 0.4356277, 1.090695", \
                        "0.04027651, 0.04625078, 0.06013073, 0.09455274, 0.1871926, 0.4382353, 1.090825", \
                        "0.056025, 0.06309304, 0.07768663, 0.1103032, 0.1967712, 0.4417676, 1.094136");
                }
                related_pin : "A_T";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.0387996, 0.04814682, 0.07183373, 0.1338544, 0.2980998, 0.7239393, 1.814341", \
                        "0.0387994, 0.04814566, 0.07182988, 0.1338487, 0.2980985, 0.7239367, 1.814348", \
                        "0.03880326, 0.0481548, 0.07184078, 0.1338505, 0.2980982, 0.7239393, 1.814349", \
                        "0.03901085, 0.04834929, 0.07198759, 0.1339138, 0.2981071, 0.7239406, 1.814343", \
                        "0.04267627, 0.05177176, 0.07498036, 0.1356695, 0.2984429, 0.7239506, 1.814347", \
                        "0.05204962, 0.06029397, 0.08140636, 0.1396896, 0.3012566, 0.7251427, 1.814349", \
                        "0.07076018, 0.07956011, 0.09916142, 0.1510384, 0.305103, 0.7277201, 1.816229");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.09757009, 0.1042005, 0.1188755, 0.1511401, 0.2269586, 0.4173882, 0.9034538", \
                        "0.1023753, 0.1090167, 0.1237137, 0.1559964, 0.2318172, 0.4222431, 0.9083052", \
                        "0.1140317, 0.120675, 0.1353973, 0.1677263, 0.2435732, 0.4340032, 0.9200639", \
                        "0.1418633, 0.1484994, 0.1632587, 0.1956994, 0.2716529, 0.4621338, 0.9482107", \
                        "0.1948959, 0.2021365, 0.2179322, 0.2516767, 0.3282087, 0.518794, 1.004899", \
                        "0.2663157, 0.2749231, 0.2930563, 0.3297831, 0.4089449, 0.6010602, 1.08713", \
                        "0.3500128, 0.3611677, 0.3837516, 0.4262776, 0.5101828, 0.7032292, 1.191");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1124523, 0.1213314, 0.1414329, 0.187208, 0.2988851, 0.5833607, 1.311308", \
                        "0.1173886, 0.1262674, 0.1463769, 0.1921874, 0.303898, 0.5883732, 1.316311", \
                        "0.1277179, 0.1365853, 0.1566824, 0.2025304, 0.3143177, 0.5988209, 1.326752", \
                        "0.1500696, 0.1589104, 0.1789929, 0.2249258, 0.3368951, 0.6215149, 1.349471", \
                        "0.1947531, 0.2040666, 0.2248623, 0.2715184, 0.3837894, 0.6685796, 1.396592", \
                        "0.2671502, 0.2776948, 0.3003764, 0.3489066, 0.4623158, 0.7476324, 1.475701", \
                        "0.373436, 0.3869446, 0.414422, 0.4679328, 0.5836347, 0.8695336, 1.598219");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02648248, 0.03249746, 0.04719441, 0.08412827, 0.1812864, 0.4361694, 1.091192", \
                        "0.02648201, 0.03249032, 0.04718428, 0.08411985, 0.1812831, 0.4361657, 1.091192", \
                        "0.0265057, 0.03250841, 0.04718942, 0.08411457, 0.1812812, 0.4361682, 1.091202", \
                        "0.02664193, 0.03263717, 0.04727663, 0.08413764, 0.1812803, 0.4361649, 1.091192", \
                        "0.03021383, 0.0361553, 0.05057455, 0.08648416, 0.1820436, 0.4362439, 1.091208", \
                        "0.03852671, 0.04449757, 0.05852112, 0.09341525, 0.1867458, 0.4383339, 1.091428", \
                        "0.05314401, 0.0596983, 0.07412284, 0.1071173, 0.1951627, 0.4416223, 1.094323");
                }
                related_pin : "B_T";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03881015, 0.04815917, 0.07185974, 0.133895, 0.2981161, 0.723936, 1.814342", \
                        "0.03881173, 0.04816126, 0.07185804, 0.1338901, 0.2981145, 0.7239361, 1.814351", \
                        "0.03882101, 0.04817007, 0.07186892, 0.133891, 0.2981136, 0.7239398, 1.814344", \
                        "0.03898404, 0.04832292, 0.07197726, 0.1339244, 0.2981155, 0.7239413, 1.814343", \
                        "0.04193517, 0.05111642, 0.0743237, 0.1351795, 0.29835, 0.72395, 1.814348", \
                        "0.04940584, 0.05837056, 0.080627, 0.1393782, 0.3002742, 0.7244746, 1.81435", \
                        "0.06587874, 0.07516782, 0.09643087, 0.1506247, 0.3048228, 0.7260822, 1.81517");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
        pin ("X_F") {
            direction : "output";
            function : "(A_F|B_F)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01128447, 0.0103429, 0.007896261, 0.001492101, -0.01511542, -0.05775337, -0.1668815", \
                        "0.01116591, 0.01022415, 0.007778261, 0.001376597, -0.01522846, -0.05786534, -0.1669931", \
                        "0.01103296, 0.0100888, 0.007639317, 0.001237877, -0.01536329, -0.05799761, -0.1671244", \
                        "0.01095405, 0.01000178, 0.007539781, 0.001135781, -0.01545313, -0.0580764, -0.1671979", \
                        "0.01105589, 0.01008797, 0.007605413, 0.001195269, -0.01537388, -0.05797464, -0.167084", \
                        "0.01168818, 0.01069716, 0.008180101, 0.001740437, -0.01483235, -0.05742108, -0.1665221", \
                        "0.01355354, 0.0125281, 0.009958885, 0.003463621, -0.01314432, -0.05574716, -0.1648576");
                }
                related_pin : "A_F";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.005872086, 0.00695783, 0.00964663, 0.01629274, 0.03303485, 0.07572468, 0.1848695", \
                        "0.005814134, 0.006897414, 0.009585958, 0.01623914, 0.03298525, 0.07567364, 0.1848167", \
                        "0.005664246, 0.006735254, 0.009410438, 0.01607242, 0.03284013, 0.07553828, 0.1846839", \
                        "0.005419414, 0.006472118, 0.009127542, 0.01579594, 0.03260397, 0.07533492, 0.1844935", \
                        "0.005308166, 0.006340022, 0.00896559, 0.01561498, 0.03244093, 0.07521092, 0.1843927", \
                        "0.005687974, 0.006694934, 0.009278294, 0.01588202, 0.03269277, 0.0754866, 0.1846983", \
                        "0.007339718, 0.008312342, 0.01082756, 0.01732682, 0.03404413, 0.07681044, 0.1860375");
                }
            }
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01292376, 0.01197572, 0.009507997, 0.003051965, -0.0136253, -0.05631562, -0.1654713", \
                        "0.0128374, 0.01188878, 0.009421469, 0.002968797, -0.01370503, -0.0563941, -0.1655495", \
                        "0.0127308, 0.01178046, 0.009311757, 0.002862541, -0.0138061, -0.05649362, -0.1656492", \
                        "0.01261824, 0.01166336, 0.009190205, 0.002748781, -0.01390322, -0.05658191, -0.1657352", \
                        "0.01250865, 0.01154467, 0.009064989, 0.002640973, -0.01397354, -0.05662756, -0.1657725", \
                        "0.01262756, 0.01164481, 0.009139613, 0.002706493, -0.01388082, -0.05650338, -0.1656357", \
                        "0.0138028, 0.01278852, 0.01023524, 0.003754317, -0.01284916, -0.05545964, -0.1645854");
                }
                related_pin : "B_F";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007274475, 0.008319708, 0.01094257, 0.01751989, 0.03421497, 0.07688083, 0.1860167", \
                        "0.007186687, 0.008231872, 0.01085701, 0.01744114, 0.0341391, 0.07680304, 0.1859366", \
                        "0.007071965, 0.008112654, 0.01073259, 0.01732348, 0.0340328, 0.07669833, 0.1858294", \
                        "0.006913238, 0.007943351, 0.01055276, 0.01715068, 0.03388737, 0.07657034, 0.1857044", \
                        "0.006841356, 0.007858301, 0.01045078, 0.01704122, 0.03379358, 0.07650136, 0.1856465", \
                        "0.007163916, 0.008162446, 0.01072514, 0.01728548, 0.03402777, 0.07674819, 0.1859048", \
                        "0.008564886, 0.009536247, 0.01204831, 0.01853697, 0.03521783, 0.07791172, 0.1870642");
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
                        "0.1422551, 0.1512107, 0.1703494, 0.2092733, 0.2913347, 0.4837103, 0.9696867", \
                        "0.1449944, 0.1539446, 0.1730847, 0.2120223, 0.2940969, 0.4864789, 0.9724582", \
                        "0.1535774, 0.1625026, 0.1816099, 0.2205421, 0.3026326, 0.495026, 0.9810106", \
                        "0.1768669, 0.185735, 0.2047683, 0.2436922, 0.3258412, 0.5182821, 1.00429", \
                        "0.2293619, 0.2386243, 0.258238, 0.2977204, 0.3802951, 0.5729008, 1.058951", \
                        "0.3044371, 0.3146951, 0.3361698, 0.3787468, 0.4653659, 0.6615615, 1.147574", \
                        "0.3985823, 0.4113653, 0.437321, 0.4855484, 0.5769871, 0.775236, 1.266397");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.07418161, 0.08203342, 0.1005831, 0.145232, 0.2570309, 0.5418994, 1.27014", \
                        "0.07955504, 0.08739524, 0.105946, 0.1506362, 0.2624584, 0.5473175, 1.275545", \
                        "0.09191398, 0.09968594, 0.1181635, 0.1629052, 0.274854, 0.5597721, 1.288012", \
                        "0.1192515, 0.1269613, 0.1453524, 0.1901251, 0.3023029, 0.5874163, 1.315734", \
                        "0.1639497, 0.172175, 0.1911413, 0.2363285, 0.3486614, 0.6339568, 1.362402", \
                        "0.2289294, 0.2385827, 0.2592655, 0.3052479, 0.4179031, 0.7037047, 1.432247", \
                        "0.3176882, 0.3307716, 0.3568199, 0.4071004, 0.5205752, 0.8065532, 1.535778");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03736715, 0.04427818, 0.06035653, 0.09797093, 0.1916214, 0.4401908, 1.093077", \
                        "0.03736548, 0.04427278, 0.06035074, 0.09796208, 0.1916185, 0.4401878, 1.093075", \
                        "0.03736122, 0.04427228, 0.06035857, 0.09796673, 0.1916137, 0.4401849, 1.093078", \
                        "0.03736779, 0.0443107, 0.06042472, 0.09801205, 0.1916223, 0.4401909, 1.093076", \
                        "0.0401083, 0.04700786, 0.06274263, 0.09941462, 0.1922126, 0.4403173, 1.093079", \
                        "0.04829598, 0.0549931, 0.07066767, 0.1075504, 0.2003963, 0.4448153, 1.093322", \
                        "0.06422709, 0.07172352, 0.0873611, 0.1221362, 0.2095475, 0.4509989, 1.09982");
                }
                related_pin : "A_F";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03245731, 0.04186828, 0.06646228, 0.1308103, 0.2972048, 0.7235497, 1.814073", \
                        "0.03246136, 0.04187398, 0.06646395, 0.1308106, 0.2972048, 0.7235526, 1.814069", \
                        "0.03248259, 0.04190052, 0.06648602, 0.1308158, 0.2972062, 0.7235541, 1.814073", \
                        "0.03313938, 0.04235776, 0.0667005, 0.1308635, 0.2972096, 0.7235543, 1.814073", \
                        "0.03732319, 0.04596108, 0.0692013, 0.132042, 0.2974673, 0.7235616, 1.814076", \
                        "0.0470257, 0.05468729, 0.07545333, 0.1348346, 0.2987232, 0.7241879, 1.814092", \
                        "0.06539283, 0.07366066, 0.09260653, 0.1448987, 0.3015548, 0.725548, 1.814985");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1597026, 0.1686199, 0.1876446, 0.2263316, 0.308113, 0.5002655, 0.9861118", \
                        "0.1641598, 0.1730717, 0.1921024, 0.2308132, 0.3126158, 0.5047774, 0.9906263", \
                        "0.174433, 0.1833258, 0.2023386, 0.2410615, 0.3228858, 0.515055, 1.000904", \
                        "0.1959863, 0.2048513, 0.2238425, 0.262611, 0.344512, 0.5367194, 1.022581", \
                        "0.2406316, 0.2498252, 0.2692891, 0.3086043, 0.3909307, 0.5833012, 1.069197", \
                        "0.3072648, 0.3177722, 0.3398785, 0.3833863, 0.4702941, 0.6652358, 1.151125", \
                        "0.3980204, 0.4107861, 0.4371559, 0.4872673, 0.581772, 0.7814763, 1.270134");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.08303845, 0.09088123, 0.1093905, 0.1539903, 0.2658029, 0.5507833, 1.279193", \
                        "0.08826225, 0.09610509, 0.1146296, 0.1592721, 0.2711045, 0.5560721, 1.28447", \
                        "0.1007706, 0.1085827, 0.1270738, 0.1717558, 0.2836584, 0.5686386, 1.297023", \
                        "0.1298405, 0.1375753, 0.1559799, 0.2006815, 0.3127406, 0.5978257, 1.326233", \
                        "0.1819747, 0.1900906, 0.2089142, 0.2539285, 0.3660616, 0.6512718, 1.379731", \
                        "0.2591936, 0.2684658, 0.288673, 0.3343394, 0.4468114, 0.7323639, 1.460868", \
                        "0.3681242, 0.380292, 0.4046913, 0.4534136, 0.5662608, 0.8519096, 1.580884");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03741014, 0.04434152, 0.06047097, 0.09815151, 0.1917699, 0.4402353, 1.093076", \
                        "0.03740985, 0.04434316, 0.06047328, 0.0981456, 0.191768, 0.4402317, 1.093083", \
                        "0.03741222, 0.04434429, 0.06047812, 0.09813575, 0.1917564, 0.4402264, 1.09308", \
                        "0.03745639, 0.04439714, 0.06052336, 0.09815561, 0.191752, 0.4402244, 1.093082", \
                        "0.03977193, 0.04657268, 0.06223231, 0.099141, 0.1921402, 0.4403057, 1.093091", \
                        "0.04731483, 0.05468941, 0.0711754, 0.1084675, 0.1997948, 0.4434446, 1.09323", \
                        "0.06123609, 0.06944077, 0.08688793, 0.124527, 0.2132446, 0.451259, 1.096868");
                }
                related_pin : "B_F";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03368906, 0.0430572, 0.06749853, 0.1315656, 0.2977192, 0.7239418, 1.81441", \
                        "0.03368453, 0.0430547, 0.0674946, 0.1315638, 0.2977189, 0.7239415, 1.814399", \
                        "0.0336616, 0.04304131, 0.06748768, 0.1315605, 0.2977179, 0.7239431, 1.814397", \
                        "0.03373287, 0.0430845, 0.06748804, 0.1315413, 0.2977117, 0.7239465, 1.81441", \
                        "0.03707639, 0.0458494, 0.0693681, 0.1323164, 0.2978145, 0.7239505, 1.814406", \
                        "0.04535624, 0.05315388, 0.07439512, 0.1346287, 0.2988665, 0.7244406, 1.814453", \
                        "0.06154713, 0.06930107, 0.08819564, 0.1421093, 0.3008413, 0.725527, 1.815255");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
