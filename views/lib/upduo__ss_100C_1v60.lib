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
       max_transition = largest index_1.  max_capacitance (per output pin, this corner): the load
       at which the pin's slowest output transition (every arc, rise and fall, every index_1 row)
       reaches max_transition, read from this file's own tables as STA tools read them (linear
       in load between index_2 points along a row; at the largest index_1 that is the
       bilinear value), written rounded down; the largest index_2 when no row reaches it. */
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
            capacitance : 0.002441356;
            direction : "input";
            fall_capacitance : 0.002359025;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002441356;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "-0.001177471, -0.002121823, -0.004612787, -0.01109329, -0.02775462, -0.07041575, -0.1795524", \
                        "-0.001353602, -0.002270513, -0.004713804, -0.01114675, -0.02777897, -0.07042646, -0.1795574", \
                        "-0.001563302, -0.002473321, -0.004880239, -0.01124977, -0.02782928, -0.07044837, -0.1795667", \
                        "-0.001707286, -0.00264643, -0.005072754, -0.01140887, -0.02792198, -0.07049168, -0.1795851", \
                        "-0.001635764, -0.002630887, -0.005145892, -0.0115515, -0.02804883, -0.07056345, -0.1796179", \
                        "-0.001015985, -0.00210537, -0.004786718, -0.01140937, -0.02806999, -0.07061872, -0.1796514", \
                        "0.001027132, -0.0002157001, -0.003203065, -0.01029513, -0.02746234, -0.07037198, -0.179559");
                }
                related_pin : "A";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007196657, 0.008263425, 0.01089767, 0.01748522, 0.03420365, 0.07689107, 0.1860397", \
                        "0.007029361, 0.008106561, 0.01077698, 0.0174153, 0.03417133, 0.07687811, 0.1860349", \
                        "0.006894145, 0.007950449, 0.01061618, 0.01729402, 0.03410509, 0.07684835, 0.1860221", \
                        "0.006883777, 0.007900833, 0.01050738, 0.01715274, 0.03399693, 0.07679091, 0.1859965", \
                        "0.007117873, 0.008092577, 0.01061543, 0.01714058, 0.03390717, 0.07671203, 0.1859533", \
                        "0.007917281, 0.008834481, 0.01124568, 0.01758138, 0.03410301, 0.07673555, 0.1859309", \
                        "0.01011367, 0.01093235, 0.01315914, 0.0191953, 0.03527341, 0.07738099, 0.1861885");
                }
            }
            max_capacitance : 0.109604;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02497096, 0.02969683, 0.0413876, 0.07068935, 0.1451314, 0.3352527, 0.8214063", \
                        "0.02983075, 0.03465889, 0.04653488, 0.07602784, 0.15059, 0.3407682, 0.8269458", \
                        "0.04166315, 0.04682075, 0.05878513, 0.08849797, 0.1632608, 0.3535511, 0.8397796", \
                        "0.0606245, 0.06899284, 0.08601799, 0.117739, 0.1926519, 0.3830946, 0.8694057", \
                        "0.08805692, 0.1012826, 0.1283195, 0.1775713, 0.261087, 0.4514551, 0.9377995", \
                        "0.1271102, 0.1477299, 0.1901184, 0.2679448, 0.3982696, 0.6101577, 1.095915", \
                        "0.1819001, 0.2134449, 0.2788059, 0.4001076, 0.605477, 0.9333515, 1.462489");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03228172, 0.0394686, 0.05718286, 0.1013834, 0.2134228, 0.4993894, 1.23054", \
                        "0.03666756, 0.04388168, 0.06176893, 0.1062461, 0.2185009, 0.5045803, 1.23578", \
                        "0.04840246, 0.05540629, 0.07316003, 0.1177921, 0.2303403, 0.5166276, 1.24793", \
                        "0.06899005, 0.07960313, 0.1010311, 0.1453846, 0.2579877, 0.5445194, 1.275992", \
                        "0.09468293, 0.1118231, 0.1464738, 0.2085459, 0.3229132, 0.6092535, 1.340835", \
                        "0.1234694, 0.1497293, 0.2043178, 0.3043164, 0.468679, 0.7601598, 1.490972", \
                        "0.1520111, 0.1896897, 0.2701846, 0.4245732, 0.6882194, 1.101272, 1.839856");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.0173485, 0.02331437, 0.0386107, 0.07778456, 0.1780143, 0.4343972, 1.090173", \
                        "0.01734991, 0.02331445, 0.03861199, 0.07778577, 0.1780149, 0.4343963, 1.090171", \
                        "0.02082176, 0.02549755, 0.03909408, 0.0777855, 0.1780171, 0.4343994, 1.090169", \
                        "0.03416095, 0.03948644, 0.05064512, 0.08172803, 0.1780188, 0.4343995, 1.090169", \
                        "0.05771458, 0.06573343, 0.08223596, 0.1135912, 0.1897746, 0.4344014, 1.090175", \
                        "0.1001093, 0.1123983, 0.1375118, 0.1840055, 0.2656495, 0.4607201, 1.090198", \
                        "0.1785375, 0.1975044, 0.2361805, 0.3071, 0.4286878, 0.6336499, 1.141658");
                }
                related_pin : "A";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02918248, 0.03919027, 0.06478234, 0.130216, 0.2975415, 0.7254958, 1.820097", \
                        "0.02918424, 0.03919052, 0.06478328, 0.1302163, 0.2975432, 0.7255002, 1.82009", \
                        "0.03207811, 0.04057896, 0.06479293, 0.1302172, 0.2975449, 0.7254953, 1.82008", \
                        "0.05001729, 0.05704999, 0.07485535, 0.1317847, 0.2975456, 0.7255007, 1.820102", \
                        "0.08125965, 0.09271186, 0.1158539, 0.1613531, 0.3027573, 0.7255072, 1.820086", \
                        "0.1316767, 0.1505169, 0.1881675, 0.2544362, 0.3731243, 0.7361107, 1.820111", \
                        "0.2142971, 0.2429976, 0.3031701, 0.4124326, 0.5875218, 0.8918656, 1.836893");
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
            value : 3.969409;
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
            capacitance : 0.002548919;
            direction : "input";
            fall_capacitance : 0.002548919;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025151;
        }
        pin ("A_F") {
            capacitance : 0.002656637;
            direction : "input";
            fall_capacitance : 0.002354056;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002656637;
        }
        pin ("B_T") {
            capacitance : 0.00262195;
            direction : "input";
            fall_capacitance : 0.002507631;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00262195;
        }
        pin ("B_F") {
            capacitance : 0.002639469;
            direction : "input";
            fall_capacitance : 0.002543537;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002639469;
        }
        pin ("X_T") {
            direction : "output";
            function : "(A_T&B_T)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01130261, 0.01039052, 0.007964629, 0.001552373, -0.01506976, -0.0577144, -0.1668447", \
                        "0.01120116, 0.01028975, 0.007866549, 0.001457317, -0.01516446, -0.05781001, -0.166941", \
                        "0.0110244, 0.01010808, 0.007684933, 0.001286533, -0.01532432, -0.0579648, -0.167094", \
                        "0.01081543, 0.009888085, 0.007462165, 0.001089861, -0.01548273, -0.05809897, -0.1672172", \
                        "0.0108362, 0.009890949, 0.007446357, 0.001081509, -0.0154514, -0.05803078, -0.1671295", \
                        "0.01144853, 0.0104788, 0.007999045, 0.001610613, -0.0149075, -0.05745102, -0.1665238", \
                        "0.01341674, 0.01241116, 0.009874501, 0.003426037, -0.01311859, -0.05564531, -0.1646905");
                }
                related_pin : "A_T";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.005800156, 0.006842492, 0.00947358, 0.01608206, 0.03280945, 0.0754924, 0.1846332", \
                        "0.005683324, 0.006725756, 0.009358348, 0.01597198, 0.03270321, 0.075386, 0.184526", \
                        "0.005507692, 0.006548188, 0.009177788, 0.01579534, 0.03253665, 0.07522328, 0.1843628", \
                        "0.005318844, 0.006349676, 0.008965884, 0.01558222, 0.03234529, 0.07505176, 0.1841996", \
                        "0.005294508, 0.006310108, 0.008904204, 0.01550542, 0.03227905, 0.07501064, 0.1841724", \
                        "0.005751564, 0.006748956, 0.009311276, 0.01587678, 0.03263393, 0.07537416, 0.18455", \
                        "0.007481452, 0.00845686, 0.01097812, 0.0174851, 0.03419121, 0.07690872, 0.1860796");
                }
            }
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01317945, 0.01222921, 0.009741598, 0.003264719, -0.01340075, -0.05606721, -0.165207", \
                        "0.01309831, 0.01214987, 0.009666434, 0.00319333, -0.01347193, -0.05613958, -0.1652802", \
                        "0.01298273, 0.01203416, 0.00955515, 0.003091614, -0.01356826, -0.05623538, -0.1653766", \
                        "0.01285142, 0.01189886, 0.009423328, 0.002981313, -0.01365481, -0.0563108, -0.1654485", \
                        "0.01288621, 0.01192423, 0.009442518, 0.00301503, -0.01358915, -0.05622297, -0.1653521", \
                        "0.01347029, 0.01249095, 0.009985734, 0.00354551, -0.01304679, -0.05566238, -0.1647841", \
                        "0.01538662, 0.01437843, 0.0118297, 0.005344897, -0.01127075, -0.05389244, -0.1630212");
                }
                related_pin : "B_T";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.005961772, 0.007002268, 0.009624012, 0.01619758, 0.03286417, 0.07549528, 0.1846076", \
                        "0.00586982, 0.006910252, 0.009533068, 0.01611214, 0.03278369, 0.07541448, 0.1845244", \
                        "0.005717244, 0.006756124, 0.009377084, 0.01596238, 0.03264657, 0.07528136, 0.18439", \
                        "0.005520204, 0.0065527, 0.009167932, 0.01576494, 0.03247905, 0.07513224, 0.184246", \
                        "0.005389484, 0.006412588, 0.00901742, 0.01562126, 0.03236785, 0.07505176, 0.184174", \
                        "0.005543244, 0.006549036, 0.009126028, 0.01570814, 0.03246753, 0.07518232, 0.1843228", \
                        "0.006718204, 0.007694588, 0.0102146, 0.01671534, 0.03341377, 0.07612376, 0.1852764");
                }
            }
            max_capacitance : 0.1152294;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.08805625, 0.09468663, 0.1093156, 0.141413, 0.2169676, 0.407115, 0.8928979", \
                        "0.09276396, 0.09939832, 0.1140404, 0.1461506, 0.2217067, 0.4118506, 0.8976306", \
                        "0.1041005, 0.1107202, 0.1253749, 0.1575389, 0.2331407, 0.423305, 0.9090922", \
                        "0.1311144, 0.1377436, 0.1524736, 0.1848175, 0.2605958, 0.4508617, 0.9366948", \
                        "0.1773692, 0.1848097, 0.2009491, 0.2351379, 0.3119028, 0.5022763, 0.9881519", \
                        "0.2366151, 0.2456361, 0.264398, 0.3018921, 0.3815756, 0.5739871, 1.059765", \
                        "0.3019489, 0.3137131, 0.337528, 0.381709, 0.4668742, 0.660241, 1.148142");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1042336, 0.113122, 0.1332774, 0.1792588, 0.2913092, 0.5761123, 1.304244", \
                        "0.1083683, 0.1172578, 0.1374239, 0.1834392, 0.2955162, 0.5803189, 1.308444", \
                        "0.1188917, 0.1277677, 0.1479145, 0.1939537, 0.3060934, 0.5909228, 1.319047", \
                        "0.1448935, 0.1537221, 0.1738099, 0.2198553, 0.3321235, 0.6170747, 1.345249", \
                        "0.1945426, 0.2038533, 0.2247082, 0.271606, 0.3840614, 0.6691298, 1.397385", \
                        "0.2690528, 0.2796739, 0.3022106, 0.3504063, 0.4641105, 0.7500888, 1.478343", \
                        "0.3774987, 0.3914931, 0.4194477, 0.4723832, 0.587478, 0.8739825, 1.603671");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02554059, 0.03149276, 0.04614318, 0.08314398, 0.1804996, 0.4355615, 1.090695", \
                        "0.0255492, 0.03149773, 0.04614449, 0.08314305, 0.1804984, 0.4355649, 1.090691", \
                        "0.02560287, 0.03155507, 0.04618731, 0.08315704, 0.1805032, 0.4355609, 1.090692", \
                        "0.02604444, 0.03195604, 0.04648207, 0.08329488, 0.1805279, 0.4355654, 1.090696", \
                        "0.03082036, 0.03671968, 0.05105009, 0.08685941, 0.1818481, 0.4356277, 1.090696", \
                        "0.04026852, 0.04620257, 0.06012945, 0.09456903, 0.1871883, 0.4382352, 1.090825", \
                        "0.05621135, 0.06311579, 0.07774165, 0.110263, 0.1967727, 0.441763, 1.094135");
                }
                related_pin : "A_T";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03879647, 0.04814165, 0.0718305, 0.1338548, 0.2981006, 0.7239401, 1.814345", \
                        "0.0387971, 0.04814343, 0.07182992, 0.1338484, 0.2980988, 0.7239369, 1.814346", \
                        "0.03880195, 0.04815367, 0.07183973, 0.1338506, 0.298099, 0.7239432, 1.814352", \
                        "0.03901037, 0.04834905, 0.07198749, 0.1339138, 0.2981066, 0.7239417, 1.81435", \
                        "0.04267716, 0.0517735, 0.07497964, 0.1356698, 0.298443, 0.7239492, 1.814357", \
                        "0.05208503, 0.0603268, 0.0814021, 0.1396938, 0.3012592, 0.7251387, 1.814349", \
                        "0.07080624, 0.07954974, 0.09928279, 0.1510609, 0.305062, 0.7277169, 1.816228");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.09757777, 0.1042081, 0.1188824, 0.1511462, 0.2269641, 0.4173936, 0.903459", \
                        "0.1023817, 0.1090229, 0.1237195, 0.1560016, 0.2318218, 0.4222474, 0.9083094", \
                        "0.1140349, 0.120678, 0.1354001, 0.1677292, 0.2435758, 0.4340057, 0.920066", \
                        "0.1418651, 0.1485012, 0.1632604, 0.1957012, 0.2716547, 0.4621355, 0.9482124", \
                        "0.1948976, 0.2021365, 0.2179343, 0.2516777, 0.3282097, 0.518795, 1.0049", \
                        "0.2663234, 0.2749329, 0.2930602, 0.3297859, 0.4089482, 0.601063, 1.087132", \
                        "0.3500175, 0.3611614, 0.3837714, 0.4262719, 0.510178, 0.703224, 1.190997");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1124519, 0.1213308, 0.141432, 0.1872069, 0.2988839, 0.5833594, 1.311307", \
                        "0.117388, 0.1262665, 0.1463758, 0.1921862, 0.3038965, 0.5883713, 1.31631", \
                        "0.1277168, 0.1365841, 0.1566811, 0.2025289, 0.3143164, 0.5988196, 1.326751", \
                        "0.150069, 0.1589097, 0.1789922, 0.224925, 0.3368943, 0.6215139, 1.34947", \
                        "0.1947502, 0.204064, 0.2248597, 0.2715158, 0.3837868, 0.668577, 1.396591", \
                        "0.2671507, 0.2776902, 0.3003727, 0.3489065, 0.4623145, 0.7476301, 1.475699", \
                        "0.373414, 0.3869119, 0.4144201, 0.46793, 0.583634, 0.8695351, 1.598217");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02648208, 0.03249672, 0.04719424, 0.08412826, 0.1812874, 0.4361686, 1.091191", \
                        "0.02648146, 0.03249096, 0.04718414, 0.0841217, 0.181283, 0.4361654, 1.091193", \
                        "0.02650566, 0.03250834, 0.04718945, 0.08411473, 0.181281, 0.4361644, 1.091201", \
                        "0.0266419, 0.03263717, 0.04727659, 0.08413763, 0.1812814, 0.4361682, 1.091193", \
                        "0.03022891, 0.03617192, 0.05058151, 0.08648409, 0.1820435, 0.4362439, 1.091208", \
                        "0.03860448, 0.04447914, 0.05852405, 0.09343761, 0.1867422, 0.4383339, 1.091428", \
                        "0.05335315, 0.05994331, 0.07401241, 0.1070997, 0.1951578, 0.4416188, 1.094322");
                }
                related_pin : "B_T";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03881036, 0.04815847, 0.07185954, 0.1338941, 0.2981141, 0.723937, 1.814345", \
                        "0.0388111, 0.04816013, 0.07185867, 0.1338888, 0.2981168, 0.7239364, 1.81436", \
                        "0.03882063, 0.04817395, 0.07186849, 0.13389, 0.2981147, 0.7239392, 1.814348", \
                        "0.03898392, 0.04832282, 0.07197711, 0.1339241, 0.2981155, 0.7239482, 1.814346", \
                        "0.04193354, 0.05111228, 0.07432382, 0.1351803, 0.2983501, 0.7239496, 1.814355", \
                        "0.04941835, 0.05839725, 0.08061467, 0.1393784, 0.3002778, 0.7244744, 1.814349", \
                        "0.06589131, 0.07518541, 0.09643172, 0.1506197, 0.3048129, 0.7260783, 1.81517");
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
                        "0.01128466, 0.01034303, 0.007896309, 0.001492101, -0.01511544, -0.05775339, -0.1668816", \
                        "0.01116583, 0.01022402, 0.007778069, 0.001376373, -0.01522868, -0.05786556, -0.1669934", \
                        "0.0110328, 0.01008861, 0.007639077, 0.001237621, -0.01536355, -0.05799784, -0.1671247", \
                        "0.01095389, 0.0100016, 0.007539621, 0.001135621, -0.01545329, -0.05807654, -0.167198", \
                        "0.01105575, 0.01008784, 0.007605269, 0.001195125, -0.01537403, -0.05797475, -0.1670841", \
                        "0.0116882, 0.01069716, 0.008180149, 0.001740341, -0.01483241, -0.05742113, -0.1665221", \
                        "0.01355338, 0.012528, 0.009958821, 0.003463333, -0.01314456, -0.05574736, -0.1648578");
                }
                related_pin : "A_F";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.005872198, 0.006957974, 0.009646726, 0.0162929, 0.03303485, 0.07572484, 0.1848695", \
                        "0.005814278, 0.006897542, 0.009586054, 0.01623914, 0.03298509, 0.0756738, 0.1848167", \
                        "0.005664294, 0.006735318, 0.009410486, 0.01607258, 0.03284013, 0.0755386, 0.1846839", \
                        "0.005419414, 0.006472102, 0.009127526, 0.01579594, 0.03260381, 0.07533508, 0.1844935", \
                        "0.005308182, 0.006339974, 0.008965398, 0.01561466, 0.03244077, 0.07521108, 0.1843927", \
                        "0.00568815, 0.006695094, 0.009278518, 0.01588234, 0.03269277, 0.07548612, 0.1846983", \
                        "0.007339414, 0.00831223, 0.01082703, 0.01732634, 0.03404333, 0.07680964, 0.1860375");
                }
            }
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01292363, 0.0119756, 0.009507837, 0.003051805, -0.01362548, -0.0563158, -0.1654715", \
                        "0.01283708, 0.01188844, 0.009421117, 0.002968445, -0.01370536, -0.05639442, -0.1655498", \
                        "0.01273068, 0.01178035, 0.009311645, 0.002862413, -0.01380624, -0.05649375, -0.1656494", \
                        "0.012618, 0.0116631, 0.009189949, 0.002748525, -0.01390346, -0.05658215, -0.1657355", \
                        "0.01250852, 0.01154454, 0.009064845, 0.002640829, -0.01397365, -0.05662767, -0.1657727", \
                        "0.01262753, 0.01164488, 0.009139725, 0.002706397, -0.01388084, -0.0565034, -0.1656358", \
                        "0.01380267, 0.01278849, 0.01023529, 0.003754157, -0.01284933, -0.05545973, -0.1645855");
                }
                related_pin : "B_F";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007274651, 0.008319868, 0.0109427, 0.01752005, 0.03421513, 0.07688114, 0.1860167", \
                        "0.007186798, 0.008231999, 0.01085711, 0.01744114, 0.0341391, 0.0768032, 0.1859366", \
                        "0.007072076, 0.008112749, 0.01073267, 0.01732348, 0.0340328, 0.07669881, 0.1858294", \
                        "0.006913237, 0.007943334, 0.01055274, 0.01715068, 0.03388737, 0.0765705, 0.1857044", \
                        "0.006841387, 0.007858205, 0.01045061, 0.01704106, 0.03379342, 0.07650152, 0.1856449", \
                        "0.007164188, 0.008162654, 0.01072544, 0.0172858, 0.03402777, 0.07674771, 0.1859048", \
                        "0.008564518, 0.009536167, 0.01204783, 0.01853665, 0.03521719, 0.07791124, 0.1870642");
                }
            }
            max_capacitance : 0.1153332;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1422563, 0.1512111, 0.1703487, 0.2092719, 0.2913331, 0.4837085, 0.9696849", \
                        "0.1449932, 0.153943, 0.1730821, 0.2120192, 0.2940939, 0.4864759, 0.9724548", \
                        "0.1535765, 0.1625012, 0.181608, 0.2205402, 0.3026307, 0.4950241, 0.9810087", \
                        "0.1768664, 0.1857345, 0.2047678, 0.2436917, 0.3258407, 0.5182817, 1.004289", \
                        "0.2293616, 0.2386242, 0.2582379, 0.2977203, 0.3802949, 0.5729007, 1.058951", \
                        "0.3044335, 0.3146916, 0.336172, 0.378754, 0.4653675, 0.6615632, 1.147575", \
                        "0.3985802, 0.4113558, 0.4372951, 0.4855426, 0.5769811, 0.7752305, 1.266391");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.0741826, 0.08203454, 0.1005842, 0.1452329, 0.2570313, 0.5419001, 1.270141", \
                        "0.07955612, 0.0873959, 0.1059466, 0.1506367, 0.2624585, 0.5473176, 1.275545", \
                        "0.09191396, 0.09968594, 0.1181635, 0.1629055, 0.274854, 0.559772, 1.288012", \
                        "0.1192513, 0.1269612, 0.1453523, 0.190125, 0.3023027, 0.5874158, 1.315734", \
                        "0.1639479, 0.1721739, 0.1911391, 0.2363267, 0.3486595, 0.6339549, 1.362401", \
                        "0.2289285, 0.2385819, 0.2592668, 0.3052459, 0.4179027, 0.7037042, 1.432246", \
                        "0.3176839, 0.3307657, 0.3568337, 0.4070848, 0.5205722, 0.8065521, 1.535777");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03736414, 0.04427747, 0.06035676, 0.09797053, 0.1916212, 0.4401905, 1.09308", \
                        "0.03736539, 0.04427199, 0.06035008, 0.09796236, 0.1916172, 0.440188, 1.093076", \
                        "0.03736063, 0.04427235, 0.06035802, 0.09796654, 0.1916132, 0.440188, 1.093078", \
                        "0.03736767, 0.04431071, 0.06042468, 0.09801202, 0.191624, 0.4401868, 1.093075", \
                        "0.04010805, 0.04700555, 0.0627431, 0.09941452, 0.1922125, 0.4403173, 1.093078", \
                        "0.04824422, 0.0549868, 0.07070119, 0.1075369, 0.2004021, 0.4448163, 1.093322", \
                        "0.06427354, 0.07169714, 0.08745426, 0.1221002, 0.2095806, 0.4509975, 1.099819");
                }
                related_pin : "A_F";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03245538, 0.04186801, 0.06646063, 0.1308111, 0.2972061, 0.7235506, 1.814077", \
                        "0.0324598, 0.0418747, 0.06646441, 0.1308107, 0.2972051, 0.7235515, 1.814072", \
                        "0.03248192, 0.04190045, 0.066486, 0.1308147, 0.2972072, 0.7235563, 1.814077", \
                        "0.03313949, 0.04235791, 0.06670057, 0.1308635, 0.2972093, 0.7235615, 1.814072", \
                        "0.03731256, 0.04596996, 0.06920209, 0.1320422, 0.2974673, 0.7235671, 1.814075", \
                        "0.04697467, 0.05471427, 0.07542913, 0.1348411, 0.2987278, 0.7241782, 1.814094", \
                        "0.06541915, 0.07366887, 0.09261663, 0.1449124, 0.3015552, 0.7255437, 1.814985");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1597014, 0.1686182, 0.1876428, 0.2263296, 0.3081111, 0.5002635, 0.9861097", \
                        "0.1641575, 0.1730694, 0.1920997, 0.2308109, 0.3126136, 0.5047752, 0.9906241", \
                        "0.1744333, 0.183326, 0.2023387, 0.2410616, 0.322886, 0.5150549, 1.000904", \
                        "0.195984, 0.204849, 0.2238403, 0.2626088, 0.3445098, 0.5367173, 1.022578", \
                        "0.2406306, 0.2498242, 0.269288, 0.3086033, 0.3909297, 0.5833002, 1.069195", \
                        "0.3072708, 0.3177719, 0.3398845, 0.3833864, 0.4702952, 0.6652369, 1.151126", \
                        "0.3980249, 0.4107762, 0.4371298, 0.4872458, 0.5817662, 0.7814713, 1.270128");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.08303884, 0.09088171, 0.1093909, 0.1539906, 0.265803, 0.5507833, 1.279194", \
                        "0.08826243, 0.09610543, 0.1146299, 0.1592725, 0.2711043, 0.5560718, 1.28447", \
                        "0.1007706, 0.1085827, 0.1270738, 0.1717556, 0.2836583, 0.5686385, 1.297023", \
                        "0.12984, 0.1375749, 0.1559794, 0.200681, 0.3127401, 0.597825, 1.326232", \
                        "0.1819721, 0.1900886, 0.2089121, 0.2539266, 0.3660596, 0.6512698, 1.37973", \
                        "0.2591778, 0.268465, 0.2886701, 0.3343441, 0.4468096, 0.7323619, 1.460866", \
                        "0.3681005, 0.3802933, 0.4046966, 0.4534137, 0.5662623, 0.85191, 1.580885");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03740856, 0.04434095, 0.0604713, 0.09815174, 0.1917689, 0.4402349, 1.093078", \
                        "0.0374093, 0.0443419, 0.06046942, 0.09814502, 0.1917644, 0.4402314, 1.093075", \
                        "0.03741204, 0.04434448, 0.06047845, 0.09813562, 0.1917571, 0.4402285, 1.09308", \
                        "0.03745643, 0.04439713, 0.06052334, 0.09815558, 0.1917491, 0.4402279, 1.093085", \
                        "0.03977819, 0.04657304, 0.0622323, 0.09914093, 0.1921402, 0.4403057, 1.093089", \
                        "0.0473134, 0.05471074, 0.07117402, 0.1084344, 0.1997942, 0.4434436, 1.09323", \
                        "0.0613275, 0.06943503, 0.08693979, 0.1245106, 0.2133133, 0.4512496, 1.096867");
                }
                related_pin : "B_F";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03368874, 0.04305713, 0.06749663, 0.1315661, 0.2977184, 0.7239426, 1.814414", \
                        "0.03368441, 0.04305514, 0.06749355, 0.1315642, 0.2977188, 0.7239469, 1.814406", \
                        "0.03366157, 0.04304135, 0.06748899, 0.1315608, 0.2977192, 0.7239469, 1.8144", \
                        "0.03373297, 0.04308459, 0.06748809, 0.1315413, 0.2977118, 0.7239463, 1.81441", \
                        "0.03708023, 0.0458522, 0.06937044, 0.1323168, 0.2978146, 0.7239532, 1.814414", \
                        "0.04535646, 0.05316179, 0.0743927, 0.1346343, 0.2988698, 0.7244398, 1.814451", \
                        "0.06154977, 0.0693907, 0.08812892, 0.1421533, 0.3008458, 0.7255239, 1.815256");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
