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
       static current (the mean over the window's last 1 ns) removed, minus 1/2 C_load V^2
       (the load's share is switching power).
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
            value : 0.009272333;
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
            capacitance : 0.002441475;
            direction : "input";
            fall_capacitance : 0.0023592;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002441475;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "-0.001177995, -0.002122297, -0.004613281, -0.01109381, -0.02775511, -0.07041622, -0.1795529", \
                        "-0.001353904, -0.002270731, -0.004714035, -0.011147, -0.0277792, -0.07042647, -0.1795576", \
                        "-0.00156323, -0.002473296, -0.004880241, -0.01124981, -0.02782933, -0.07044839, -0.1795667", \
                        "-0.001707116, -0.002646273, -0.005072609, -0.01140877, -0.02792191, -0.07049164, -0.1795851", \
                        "-0.001635529, -0.002630625, -0.005145627, -0.01155123, -0.02804853, -0.07056316, -0.1796177", \
                        "-0.001015552, -0.002104973, -0.0047862, -0.01140871, -0.0280694, -0.07061819, -0.179651", \
                        "0.001028028, -0.0002148953, -0.003202322, -0.01029408, -0.02746123, -0.07037079, -0.1795578");
                }
                related_pin : "A";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007198104, 0.008265112, 0.0108993, 0.0174862, 0.03420383, 0.07688886, 0.1860334", \
                        "0.007030264, 0.0081074, 0.01077758, 0.01741548, 0.03417071, 0.07687493, 0.186027", \
                        "0.006894279, 0.007950599, 0.01061629, 0.01729372, 0.03410415, 0.07684518, 0.1860142", \
                        "0.00688367, 0.007900806, 0.01050725, 0.01715244, 0.03399567, 0.07678741, 0.1859902", \
                        "0.007117796, 0.0080925, 0.0106153, 0.01714012, 0.03390591, 0.07670853, 0.185947", \
                        "0.007917614, 0.008834862, 0.01124582, 0.01758107, 0.03410174, 0.07673205, 0.1859246", \
                        "0.01011451, 0.01093299, 0.01315978, 0.01919642, 0.03527357, 0.07737987, 0.1861869");
                }
            }
            max_capacitance : 0.1094321;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02497719, 0.02969945, 0.04139198, 0.07070173, 0.1451564, 0.335306, 0.8217711", \
                        "0.02983227, 0.0346597, 0.0465474, 0.07604308, 0.1506414, 0.340909, 0.8273199", \
                        "0.04166076, 0.04682119, 0.0587941, 0.08850829, 0.1633301, 0.3536828, 0.8401313", \
                        "0.06062898, 0.06898104, 0.08601276, 0.1177556, 0.1927114, 0.3831488, 0.8697192", \
                        "0.08801963, 0.1012468, 0.1283093, 0.1775423, 0.2611126, 0.4515717, 0.9380627", \
                        "0.1270966, 0.1477459, 0.190085, 0.2679577, 0.3981883, 0.6102426, 1.096131", \
                        "0.181886, 0.2134199, 0.2787554, 0.3999408, 0.6052952, 0.933269, 1.462883");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03228667, 0.03947337, 0.05719538, 0.1014092, 0.2135055, 0.4995978, 1.230939", \
                        "0.03666965, 0.04388872, 0.06177605, 0.1062708, 0.2185838, 0.5047534, 1.236026", \
                        "0.04840569, 0.05540907, 0.07317834, 0.1178356, 0.230427, 0.5168437, 1.24829", \
                        "0.06899047, 0.07960577, 0.1010411, 0.1454104, 0.2580236, 0.5446245, 1.276198", \
                        "0.09464851, 0.11178, 0.1464634, 0.2085619, 0.3229837, 0.6094375, 1.341042", \
                        "0.1234729, 0.149705, 0.2042371, 0.304271, 0.4687223, 0.7602729, 1.491137", \
                        "0.1520321, 0.1897132, 0.2701754, 0.4243675, 0.688102, 1.101352, 1.840197");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01735642, 0.02332913, 0.03863676, 0.07781248, 0.1780604, 0.4345492, 1.09058", \
                        "0.01735556, 0.02332775, 0.0386211, 0.0778211, 0.1781106, 0.4345043, 1.090777", \
                        "0.02082958, 0.02551229, 0.03912447, 0.07781367, 0.1781273, 0.4347036, 1.09095", \
                        "0.03417577, 0.03950599, 0.05068958, 0.08178572, 0.1781325, 0.4345457, 1.090421", \
                        "0.05773835, 0.06576608, 0.08227707, 0.113694, 0.1899575, 0.4345385, 1.090525", \
                        "0.100147, 0.1124468, 0.1375477, 0.1840727, 0.2658665, 0.4614433, 1.090676", \
                        "0.1785767, 0.1976044, 0.236267, 0.3072262, 0.4289161, 0.6344104, 1.142289");
                }
                related_pin : "A";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02919071, 0.039192, 0.06480109, 0.1302679, 0.2976529, 0.7259012, 1.821377", \
                        "0.02918465, 0.03920603, 0.06480099, 0.1302749, 0.2976485, 0.7259428, 1.820866", \
                        "0.03210642, 0.04060895, 0.06480372, 0.1303069, 0.297656, 0.7256074, 1.821324", \
                        "0.05010163, 0.0571189, 0.07487395, 0.1318362, 0.2976599, 0.7257121, 1.820578", \
                        "0.08130117, 0.09279069, 0.1159056, 0.1614799, 0.3031894, 0.7259382, 1.821172", \
                        "0.1317286, 0.1506711, 0.1883043, 0.2546384, 0.3738262, 0.7371329, 1.821144", \
                        "0.2143868, 0.2432115, 0.3032806, 0.4128806, 0.587906, 0.8925249, 1.839494");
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
        cell_leakage_power : 7.286258;
        leakage_power () {
            value : 4.865427;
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
            value : 4.858413;
            when : "!A_T&A_F&!B_T&!B_F";
        }
        leakage_power () {
            value : 2.656849;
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
            value : 7.286258;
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
            capacitance : 0.002549156;
            direction : "input";
            fall_capacitance : 0.002549156;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002515162;
        }
        pin ("A_F") {
            capacitance : 0.002656762;
            direction : "input";
            fall_capacitance : 0.002354369;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002656762;
        }
        pin ("B_T") {
            capacitance : 0.002622075;
            direction : "input";
            fall_capacitance : 0.0025079;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002622075;
        }
        pin ("B_F") {
            capacitance : 0.002639587;
            direction : "input";
            fall_capacitance : 0.00254365;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002639587;
        }
        pin ("X_T") {
            direction : "output";
            function : "(A_T&B_T)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01130339, 0.01039126, 0.007965454, 0.001553183, -0.01506882, -0.05771317, -0.1668433", \
                        "0.01120154, 0.01029018, 0.007866965, 0.001457797, -0.01516387, -0.05780915, -0.1669405", \
                        "0.01102446, 0.01010806, 0.007684993, 0.001286529, -0.01532427, -0.05796419, -0.1670939", \
                        "0.01081525, 0.009888478, 0.007462766, 0.001089502, -0.01548277, -0.05809879, -0.1672172", \
                        "0.01083598, 0.009890749, 0.007446189, 0.001081373, -0.01545155, -0.05803093, -0.1671296", \
                        "0.0114484, 0.01047869, 0.007998863, 0.001610527, -0.01490755, -0.05745115, -0.1665239", \
                        "0.01341682, 0.01241101, 0.009874741, 0.003426197, -0.01311838, -0.05564499, -0.1646902");
                }
                related_pin : "A_T";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.005799705, 0.006841754, 0.009472682, 0.01608079, 0.03280723, 0.07548793, 0.1846257", \
                        "0.005682923, 0.006725259, 0.009357675, 0.0159712, 0.03270147, 0.07538185, 0.1845184", \
                        "0.005507502, 0.006547838, 0.009177294, 0.01579451, 0.03253486, 0.07521941, 0.1843548", \
                        "0.005318756, 0.006349444, 0.008965604, 0.01558167, 0.03234378, 0.07504816, 0.1841924", \
                        "0.005294543, 0.006310111, 0.008903951, 0.01550485, 0.03227768, 0.07500702, 0.1841664", \
                        "0.005751445, 0.006748757, 0.009311029, 0.01587637, 0.03263288, 0.07537151, 0.1845443", \
                        "0.007481484, 0.008456764, 0.01097796, 0.01748494, 0.03419057, 0.07690712, 0.186078");
                }
            }
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01317203, 0.01222753, 0.009736197, 0.003257634, -0.0134054, -0.05607334, -0.165213", \
                        "0.01308581, 0.01214937, 0.009664889, 0.003185381, -0.01347903, -0.05614572, -0.1652864", \
                        "0.0129738, 0.01202377, 0.009548764, 0.003087646, -0.01357447, -0.0562413, -0.1653831", \
                        "0.0128507, 0.01189341, 0.009417702, 0.002976359, -0.01366075, -0.05631647, -0.1654542", \
                        "0.01288111, 0.01191846, 0.00943749, 0.003009155, -0.01359424, -0.05622849, -0.1653577", \
                        "0.01346622, 0.01248713, 0.009981738, 0.003541088, -0.01305079, -0.05566615, -0.1647882", \
                        "0.01538544, 0.01437708, 0.01182851, 0.005343695, -0.01127159, -0.05389367, -0.1630215");
                }
                related_pin : "B_T";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.005961018, 0.007001626, 0.00962321, 0.01619663, 0.03286227, 0.07549113, 0.1846001", \
                        "0.005869227, 0.006909723, 0.009532443, 0.01611136, 0.03278195, 0.07541049, 0.1845168", \
                        "0.00571707, 0.006755806, 0.009376686, 0.01596171, 0.03264494, 0.07527749, 0.1843836", \
                        "0.005520052, 0.006552452, 0.009167684, 0.01576439, 0.03247754, 0.0751288, 0.1842388", \
                        "0.005389407, 0.006412527, 0.009017087, 0.01562053, 0.03236648, 0.07504798, 0.184168", \
                        "0.005542933, 0.006548677, 0.009125621, 0.01570757, 0.03246648, 0.07517967, 0.1843171", \
                        "0.006718156, 0.007694524, 0.01021462, 0.01671502, 0.03341297, 0.076122, 0.1852748");
                }
            }
            max_capacitance : 0.11515;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.08805658, 0.09468646, 0.1093176, 0.1414168, 0.2169696, 0.4071383, 0.8929269", \
                        "0.09276366, 0.09939813, 0.114042, 0.1461531, 0.2217082, 0.4118732, 0.8977765", \
                        "0.1041037, 0.1107233, 0.125379, 0.1575441, 0.2331436, 0.4233125, 0.9092639", \
                        "0.1311193, 0.137749, 0.1524799, 0.1848251, 0.2606017, 0.4508886, 0.9368752", \
                        "0.1773756, 0.1848216, 0.2009616, 0.2351502, 0.3119109, 0.502308, 0.9883169", \
                        "0.2366286, 0.2456501, 0.2644222, 0.3019087, 0.3815923, 0.5740026, 1.059869", \
                        "0.3020059, 0.3137377, 0.3375999, 0.3817618, 0.4669185, 0.6602819, 1.148287");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1042357, 0.1131251, 0.1332833, 0.1792617, 0.2913194, 0.5762098, 1.305024", \
                        "0.1083707, 0.1172619, 0.1374296, 0.183442, 0.2955252, 0.5803923, 1.309067", \
                        "0.1188952, 0.1277727, 0.1479204, 0.1939553, 0.3061007, 0.5909564, 1.319342", \
                        "0.144901, 0.1537298, 0.1738183, 0.2198604, 0.3321348, 0.6171727, 1.346024", \
                        "0.1945546, 0.2038649, 0.2247202, 0.2716157, 0.3840765, 0.6692013, 1.397784", \
                        "0.2690787, 0.2797003, 0.3022306, 0.3504264, 0.4641359, 0.7501508, 1.478969", \
                        "0.3775236, 0.3915666, 0.4194972, 0.4724013, 0.5875033, 0.8740469, 1.603742");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02554999, 0.03150363, 0.04615424, 0.08314837, 0.1805267, 0.4357527, 1.091305", \
                        "0.02555511, 0.03150519, 0.04614885, 0.08315683, 0.1805183, 0.4357547, 1.091207", \
                        "0.02561023, 0.0315596, 0.04619204, 0.08317544, 0.1805266, 0.4357464, 1.091", \
                        "0.02604612, 0.03195437, 0.04648109, 0.08329941, 0.1805405, 0.43576, 1.091065", \
                        "0.03080624, 0.0367169, 0.05104413, 0.08684839, 0.1818656, 0.4357335, 1.091203", \
                        "0.04023285, 0.04616474, 0.06009029, 0.09453696, 0.1872169, 0.4383212, 1.091511", \
                        "0.05594775, 0.06284972, 0.077465, 0.1101546, 0.1967375, 0.44183, 1.094408");
                }
                related_pin : "A_T";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.0388106, 0.04814939, 0.07184161, 0.1338585, 0.2981541, 0.7240654, 1.814868", \
                        "0.03880495, 0.04814809, 0.0718335, 0.1338553, 0.2982134, 0.7240289, 1.815831", \
                        "0.03881199, 0.04816144, 0.07184448, 0.1338557, 0.2981276, 0.7240565, 1.816322", \
                        "0.0390053, 0.04834149, 0.07198744, 0.133916, 0.2981422, 0.724046, 1.815393", \
                        "0.04267331, 0.05176608, 0.074971, 0.135667, 0.2984958, 0.7241437, 1.816245", \
                        "0.05202736, 0.06024436, 0.08138438, 0.1396591, 0.3012657, 0.7253172, 1.815838", \
                        "0.07063484, 0.0795084, 0.09913037, 0.1509449, 0.305125, 0.7277401, 1.817648");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.09757308, 0.104204, 0.1188799, 0.1511456, 0.2269604, 0.417398, 0.9035801", \
                        "0.1023762, 0.1090199, 0.1237177, 0.1560016, 0.2318199, 0.4222547, 0.9084462", \
                        "0.1140336, 0.1206783, 0.1354036, 0.1677331, 0.2435756, 0.434024, 0.9201024", \
                        "0.1418707, 0.1485067, 0.1632685, 0.1957092, 0.2716589, 0.4621586, 0.9483624", \
                        "0.1949009, 0.2021426, 0.2179458, 0.2516898, 0.3282212, 0.5188207, 1.005032", \
                        "0.2663339, 0.2749677, 0.2930836, 0.3298094, 0.4089725, 0.6010809, 1.087206", \
                        "0.350077, 0.3612135, 0.3838187, 0.4263212, 0.5102251, 0.7032639, 1.191154");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1124581, 0.1213372, 0.1414404, 0.1872153, 0.298901, 0.5834156, 1.312069", \
                        "0.1173935, 0.1262737, 0.1463843, 0.1921907, 0.3039138, 0.5884459, 1.316633", \
                        "0.1277241, 0.1365928, 0.1566891, 0.2025364, 0.3143272, 0.5988711, 1.327414", \
                        "0.1500788, 0.1589202, 0.1790025, 0.2249322, 0.3369089, 0.621551, 1.350132", \
                        "0.1947606, 0.2040787, 0.2248769, 0.2715281, 0.3838013, 0.6686517, 1.39735", \
                        "0.2671765, 0.2777102, 0.3003956, 0.3489278, 0.462335, 0.7476947, 1.476456", \
                        "0.3734844, 0.3869827, 0.4144562, 0.4679571, 0.5836698, 0.8695983, 1.598509");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02649741, 0.03251027, 0.04720947, 0.08413588, 0.1812874, 0.4363775, 1.091512", \
                        "0.02649271, 0.0325053, 0.04720291, 0.08412522, 0.1813095, 0.4363768, 1.091542", \
                        "0.02650914, 0.03251865, 0.0472084, 0.08413045, 0.1812935, 0.4362907, 1.091851", \
                        "0.02664844, 0.03264637, 0.04729027, 0.08414969, 0.1813065, 0.4362715, 1.091527", \
                        "0.03020319, 0.03614399, 0.05057551, 0.08647367, 0.1820721, 0.4363348, 1.091554", \
                        "0.03848943, 0.04441978, 0.05849629, 0.09337725, 0.1867705, 0.438517, 1.092079", \
                        "0.05298428, 0.05959049, 0.07391564, 0.1070641, 0.1950803, 0.4417199, 1.094524");
                }
                related_pin : "B_T";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03882133, 0.04816773, 0.07187392, 0.1338999, 0.2982291, 0.7241269, 1.81492", \
                        "0.0388156, 0.04816841, 0.07187108, 0.1338987, 0.2982491, 0.7239626, 1.816317", \
                        "0.03882729, 0.04817754, 0.07187551, 0.1338927, 0.2981076, 0.7239682, 1.81543", \
                        "0.03898143, 0.04832644, 0.07198095, 0.1339293, 0.2981514, 0.7240047, 1.815455", \
                        "0.04192054, 0.05111397, 0.07430991, 0.1351761, 0.2984863, 0.7241311, 1.814834", \
                        "0.04931329, 0.05830338, 0.08058906, 0.1393621, 0.3002748, 0.724648, 1.814881", \
                        "0.06555093, 0.0749939, 0.09635822, 0.1505591, 0.3048742, 0.7260561, 1.815823");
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
                        "0.01128518, 0.01034384, 0.007896783, 0.001493023, -0.01511482, -0.05775283, -0.166881", \
                        "0.01116621, 0.0102245, 0.007778485, 0.001376869, -0.01522843, -0.05786515, -0.166993", \
                        "0.01103299, 0.01008878, 0.007639265, 0.001237857, -0.01536339, -0.05799771, -0.1671245", \
                        "0.01095403, 0.01000171, 0.00753971, 0.001135694, -0.01545323, -0.05807648, -0.167198", \
                        "0.01105592, 0.01008805, 0.007605517, 0.001195389, -0.0153737, -0.05797458, -0.167084", \
                        "0.01168838, 0.01069736, 0.008180448, 0.001740847, -0.01483203, -0.05742078, -0.1665219", \
                        "0.01355362, 0.01252821, 0.009959237, 0.003464005, -0.0131439, -0.05574678, -0.1648573");
                }
                related_pin : "A_F";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.005871838, 0.006957518, 0.009646158, 0.01629201, 0.03303301, 0.07572091, 0.1848624", \
                        "0.005814036, 0.006897188, 0.009585636, 0.01623847, 0.03298362, 0.07567008, 0.1848095", \
                        "0.005664097, 0.006735169, 0.009410225, 0.01607182, 0.03283858, 0.0755348, 0.1846748", \
                        "0.005419455, 0.006472079, 0.009127343, 0.01579542, 0.03260249, 0.07533152, 0.1844855", \
                        "0.005308256, 0.00634, 0.008965312, 0.01561413, 0.0324396, 0.07520766, 0.1843866", \
                        "0.005688006, 0.006694966, 0.009278135, 0.0158817, 0.03269165, 0.0754834, 0.184694", \
                        "0.007339237, 0.008311765, 0.01082666, 0.01732586, 0.03404253, 0.07680756, 0.1860359");
                }
            }
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01292351, 0.01197538, 0.009507425, 0.003051633, -0.01362589, -0.05631609, -0.165472", \
                        "0.01283657, 0.01188793, 0.009420647, 0.002967703, -0.0137059, -0.05639497, -0.1655506", \
                        "0.01272971, 0.01177933, 0.009310611, 0.002861315, -0.01380728, -0.0564948, -0.1656504", \
                        "0.01261677, 0.01166186, 0.009188592, 0.002747232, -0.0139047, -0.05658328, -0.1657365", \
                        "0.01250739, 0.01154339, 0.009063726, 0.002639694, -0.01397482, -0.05662885, -0.1657737", \
                        "0.01262718, 0.01164456, 0.00913947, 0.002706269, -0.01388107, -0.05650362, -0.1656359", \
                        "0.01380248, 0.01278832, 0.0102352, 0.003754412, -0.01284893, -0.05545941, -0.1645853");
                }
                related_pin : "B_F";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007268762, 0.00831393, 0.01093646, 0.01751367, 0.0342076, 0.0768716, 0.1860033", \
                        "0.007180956, 0.008226198, 0.01085135, 0.01743463, 0.0341322, 0.07679405, 0.1859231", \
                        "0.007065952, 0.008106836, 0.01072691, 0.01731681, 0.03402592, 0.07668904, 0.1858159", \
                        "0.006908019, 0.007938145, 0.01054709, 0.01714499, 0.03388038, 0.07656188, 0.1856922", \
                        "0.006836854, 0.007853274, 0.01044522, 0.01703541, 0.03378699, 0.07649285, 0.1856344", \
                        "0.007160202, 0.008158563, 0.01072093, 0.01728191, 0.0340227, 0.07674173, 0.1858953", \
                        "0.008563252, 0.009534869, 0.01204656, 0.01853519, 0.03521542, 0.07790864, 0.187062");
                }
            }
            max_capacitance : 0.1152902;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1422552, 0.1512089, 0.1703517, 0.2092849, 0.2913408, 0.4837183, 0.9699253", \
                        "0.1449914, 0.1539423, 0.173085, 0.2120303, 0.2941011, 0.4864869, 0.97254", \
                        "0.1535787, 0.1625027, 0.1816124, 0.2205521, 0.3026401, 0.4950327, 0.9811931", \
                        "0.1768731, 0.1857416, 0.2047759, 0.2437051, 0.3258526, 0.5182964, 1.004458", \
                        "0.2293728, 0.2386376, 0.2582491, 0.2977338, 0.3803084, 0.5729147, 1.059162", \
                        "0.3044514, 0.3147029, 0.3361996, 0.3787802, 0.4654003, 0.6615899, 1.147768", \
                        "0.3986476, 0.4113931, 0.4373742, 0.485613, 0.5770423, 0.7752908, 1.266453");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.07418552, 0.08203844, 0.1005857, 0.1452346, 0.2570593, 0.5419395, 1.270603", \
                        "0.07955737, 0.08740052, 0.1059478, 0.1506408, 0.2624815, 0.5473955, 1.275928", \
                        "0.09191726, 0.09969175, 0.1181657, 0.1629136, 0.2748835, 0.5598878, 1.288324", \
                        "0.1192539, 0.1269636, 0.1453549, 0.190133, 0.3023389, 0.5875548, 1.316185", \
                        "0.163958, 0.1721828, 0.1911495, 0.2363343, 0.3486974, 0.6340323, 1.362838", \
                        "0.2289565, 0.2386034, 0.2592819, 0.3052626, 0.4179249, 0.70379, 1.432606", \
                        "0.3177274, 0.3308047, 0.3568797, 0.4071012, 0.5205868, 0.8066338, 1.53602");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03737027, 0.04428653, 0.06037356, 0.09799807, 0.1916521, 0.440296, 1.093368", \
                        "0.03736522, 0.04427896, 0.06037, 0.0979932, 0.1916461, 0.4402962, 1.093668", \
                        "0.03735705, 0.04427629, 0.06036578, 0.09799398, 0.191629, 0.4402313, 1.093493", \
                        "0.03736314, 0.04431289, 0.06042858, 0.09803412, 0.1916432, 0.4402816, 1.093536", \
                        "0.04010014, 0.04697599, 0.06273766, 0.09941609, 0.1922298, 0.4404121, 1.093261", \
                        "0.04820733, 0.05493634, 0.0705984, 0.1075123, 0.2004046, 0.4448229, 1.093653", \
                        "0.0641744, 0.07152917, 0.08721342, 0.1219153, 0.2094971, 0.4510476, 1.100182");
                }
                related_pin : "A_F";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.0324588, 0.04187174, 0.06646991, 0.1308473, 0.2972195, 0.7237111, 1.814402", \
                        "0.03246459, 0.04187489, 0.06647396, 0.1308362, 0.2972528, 0.723682, 1.814958", \
                        "0.0324834, 0.04190246, 0.06649317, 0.1308408, 0.2972528, 0.7236014, 1.814736", \
                        "0.03313779, 0.04235239, 0.06670585, 0.1308937, 0.2972373, 0.7238066, 1.814147", \
                        "0.03730051, 0.04594805, 0.06919281, 0.1320543, 0.2975042, 0.7237012, 1.814456", \
                        "0.04689268, 0.05460247, 0.07537641, 0.1348093, 0.2987043, 0.7243379, 1.815199", \
                        "0.06529011, 0.07351942, 0.09238565, 0.1447681, 0.3015424, 0.7255869, 1.815638");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1596769, 0.1685911, 0.1876164, 0.2263155, 0.3080919, 0.5002479, 0.9863101", \
                        "0.1641325, 0.1730475, 0.192078, 0.2307964, 0.3125966, 0.504761, 0.9908473", \
                        "0.1744053, 0.1832999, 0.2023126, 0.2410466, 0.3228654, 0.515038, 1.001113", \
                        "0.1959584, 0.204824, 0.2238154, 0.2625916, 0.344491, 0.5367013, 1.022796", \
                        "0.2406194, 0.2498121, 0.269275, 0.3085965, 0.3909188, 0.5832871, 1.06941", \
                        "0.3072672, 0.3177719, 0.3398865, 0.3833883, 0.4703087, 0.6652412, 1.15114", \
                        "0.3980757, 0.4108225, 0.4372216, 0.487331, 0.5818221, 0.7815243, 1.270183");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.08304179, 0.09088525, 0.1093936, 0.1539929, 0.2658415, 0.5509372, 1.279547", \
                        "0.08826574, 0.0961103, 0.1146337, 0.1592742, 0.2711336, 0.5561211, 1.284814", \
                        "0.100774, 0.1085866, 0.1270774, 0.1717597, 0.283699, 0.5687637, 1.297373", \
                        "0.1298436, 0.1375776, 0.1559828, 0.2006833, 0.3127849, 0.5980501, 1.326464", \
                        "0.1819822, 0.1900987, 0.2089221, 0.2539336, 0.3660946, 0.6513586, 1.380081", \
                        "0.2592097, 0.2684833, 0.2886851, 0.3343552, 0.4468305, 0.732432, 1.461127", \
                        "0.3681805, 0.3803445, 0.4047414, 0.4534175, 0.5662861, 0.8519724, 1.581161");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03741046, 0.04434902, 0.06049181, 0.09818396, 0.1917873, 0.4403391, 1.093258", \
                        "0.03741186, 0.04434554, 0.06048196, 0.09817862, 0.191792, 0.4403343, 1.093325", \
                        "0.03741249, 0.04435276, 0.06048852, 0.09816951, 0.1917738, 0.4403178, 1.093492", \
                        "0.03745133, 0.0443976, 0.06053872, 0.09818253, 0.1917599, 0.4403303, 1.093416", \
                        "0.03975358, 0.04654703, 0.06223161, 0.09913658, 0.192163, 0.4404092, 1.093506", \
                        "0.04725322, 0.05461069, 0.07116356, 0.1084514, 0.1998165, 0.443526, 1.093776", \
                        "0.06114075, 0.06922218, 0.08674068, 0.1244153, 0.2132319, 0.4513192, 1.097339");
                }
                related_pin : "B_F";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.03369671, 0.04305769, 0.06749582, 0.1315701, 0.2977645, 0.7240227, 1.815115", \
                        "0.03369709, 0.04305952, 0.06749194, 0.1315665, 0.2977449, 0.7241926, 1.815166", \
                        "0.03366759, 0.04304552, 0.06748588, 0.1315561, 0.2977506, 0.7241203, 1.815541", \
                        "0.0337304, 0.04307971, 0.0674831, 0.1315475, 0.2977356, 0.7241108, 1.8155", \
                        "0.03705459, 0.04583561, 0.06935979, 0.1323216, 0.2978397, 0.7241726, 1.815543", \
                        "0.04526807, 0.05308754, 0.07436281, 0.1346138, 0.2988542, 0.7245857, 1.815531", \
                        "0.06138569, 0.06912193, 0.08802065, 0.1419965, 0.3008022, 0.7255117, 1.816034");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
