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
        cell_leakage_power : 0.4322183;
        leakage_power () {
            value : 0.003411215;
            when : "!A";
        }
        leakage_power () {
            value : 0.4322183;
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
            capacitance : 0.002545978;
            direction : "input";
            fall_capacitance : 0.002424222;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002545978;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "-0.001736694, -0.002919425, -0.006054944, -0.01424326, -0.03532237, -0.08931148, -0.2274342", \
                        "-0.001969476, -0.003125025, -0.006202347, -0.0143239, -0.03535961, -0.08932764, -0.2274416", \
                        "-0.002204839, -0.003368506, -0.006420889, -0.01447011, -0.03543415, -0.08936049, -0.2274554", \
                        "-0.002290927, -0.003509561, -0.006621392, -0.01466642, -0.0355603, -0.08942206, -0.2274819", \
                        "-0.001886737, -0.003229429, -0.006526861, -0.01474367, -0.03568668, -0.089506, -0.227522", \
                        "-6.956543e-05, -0.001637274, -0.005364953, -0.01412837, -0.03548253, -0.0894764, -0.2275242", \
                        "0.005209302, 0.003356814, -0.001015098, -0.01098951, -0.03374646, -0.08866161, -0.2271658");
                }
                related_pin : "A";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.008790035, 0.01017155, 0.01356095, 0.02195516, 0.04315036, 0.09719297, 0.2353373", \
                        "0.008574503, 0.009937499, 0.01334423, 0.021809, 0.04307638, 0.09716057, 0.2353229", \
                        "0.008490658, 0.009799942, 0.01314227, 0.02160416, 0.04294138, 0.09709397, 0.2352959", \
                        "0.008669218, 0.009920164, 0.01315163, 0.02148104, 0.04277866, 0.09698417, 0.2352419", \
                        "0.009404229, 0.01058721, 0.01368353, 0.02178452, 0.04282618, 0.09691397, 0.2351789", \
                        "0.01149651, 0.01256865, 0.01546175, 0.0232256, 0.0437674, 0.09733156, 0.2352977", \
                        "0.01693418, 0.01781233, 0.02033452, 0.02752399, 0.04723635, 0.09966976, 0.2365109");
                }
            }
            max_capacitance : 0.1398126;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01739675, 0.02058278, 0.02842045, 0.04797722, 0.09757947, 0.2242405, 0.5481017", \
                        "0.02189421, 0.02511598, 0.03305215, 0.05274141, 0.1024407, 0.2291348, 0.5530189", \
                        "0.02994783, 0.03462569, 0.04412792, 0.0639189, 0.1137148, 0.2404878, 0.5644006", \
                        "0.03962251, 0.04693904, 0.06185591, 0.08913691, 0.1399888, 0.2667752, 0.5907035", \
                        "0.04981498, 0.06093693, 0.08387735, 0.126331, 0.1982497, 0.3277875, 0.6515085", \
                        "0.05632446, 0.0729598, 0.1075042, 0.1722383, 0.2835389, 0.4643807, 0.792471", \
                        "0.04730181, 0.07177942, 0.1230744, 0.2200876, 0.3893535, 0.6685493, 1.113777");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02495584, 0.03073098, 0.04490198, 0.07998848, 0.1685477, 0.3942388, 0.97121", \
                        "0.02937291, 0.03503432, 0.04921036, 0.08451579, 0.1733057, 0.3991657, 0.9762139", \
                        "0.04049683, 0.04657603, 0.06037554, 0.09554275, 0.1845228, 0.4106063, 0.9877886", \
                        "0.05669752, 0.06628537, 0.08576157, 0.1224646, 0.2110861, 0.4372665, 1.014539", \
                        "0.07864253, 0.09311474, 0.1231582, 0.1784603, 0.2742066, 0.4995155, 1.076652", \
                        "0.110687, 0.1309371, 0.1744942, 0.2585872, 0.4034577, 0.6459716, 1.221141", \
                        "0.1625267, 0.1900167, 0.2497765, 0.3694499, 0.5883643, 0.951591, 1.559341");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.0110652, 0.01499766, 0.02508408, 0.05091013, 0.1169913, 0.2859804, 0.7183223", \
                        "0.011749, 0.015259, 0.02508366, 0.05090072, 0.1169946, 0.2859824, 0.7184533", \
                        "0.01794494, 0.02112743, 0.02848415, 0.05137828, 0.1170004, 0.2859896, 0.7183398", \
                        "0.02953401, 0.03417445, 0.04378572, 0.06273164, 0.1189571, 0.2860486, 0.7184526", \
                        "0.04995864, 0.05688665, 0.07124238, 0.09816504, 0.1472154, 0.2905026, 0.7184093", \
                        "0.08812894, 0.0982635, 0.1193058, 0.1592654, 0.2294172, 0.3539373, 0.7260226", \
                        "0.1629643, 0.1776367, 0.2085425, 0.2669334, 0.3706653, 0.5468673, 0.862221");
                }
                related_pin : "A";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02211052, 0.03009074, 0.05048243, 0.1026647, 0.2359884, 0.5769134, 1.449558", \
                        "0.02215014, 0.03008877, 0.05047748, 0.1026485, 0.2360384, 0.5768655, 1.448521", \
                        "0.02786905, 0.03387389, 0.0515291, 0.1026379, 0.2360277, 0.5770401, 1.449422", \
                        "0.04407097, 0.05125856, 0.06580124, 0.1076959, 0.2359165, 0.5766675, 1.449497", \
                        "0.06913674, 0.0801724, 0.102489, 0.1436044, 0.2493213, 0.5770245, 1.448513", \
                        "0.1098337, 0.1261511, 0.1606703, 0.2241547, 0.3317673, 0.604962, 1.448762", \
                        "0.1860874, 0.2073273, 0.2550222, 0.3511388, 0.5175629, 0.7889875, 1.501566");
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
        cell_leakage_power : 1.306881;
        leakage_power () {
            value : 0.874579;
            when : "!A_T&!A_F&!B_T&!B_F";
        }
        leakage_power () {
            value : 0.6366185;
            when : "!A_T&!A_F&!B_T&B_F";
        }
        leakage_power () {
            value : 0.8746622;
            when : "!A_T&!A_F&B_T&!B_F";
        }
        leakage_power () {
            value : 0.8711579;
            when : "!A_T&A_F&!B_T&!B_F";
        }
        leakage_power () {
            value : 0.4499054;
            when : "!A_T&A_F&!B_T&B_F";
        }
        leakage_power () {
            value : 0.8712442;
            when : "!A_T&A_F&B_T&!B_F";
        }
        leakage_power () {
            value : 0.8796662;
            when : "A_T&!A_F&!B_T&!B_F";
        }
        leakage_power () {
            value : 0.6417088;
            when : "A_T&!A_F&!B_T&B_F";
        }
        leakage_power () {
            value : 1.306881;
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
            capacitance : 0.002705844;
            direction : "input";
            fall_capacitance : 0.002652228;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002705844;
        }
        pin ("A_F") {
            capacitance : 0.002746922;
            direction : "input";
            fall_capacitance : 0.002428567;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002746922;
        }
        pin ("B_T") {
            capacitance : 0.002718317;
            direction : "input";
            fall_capacitance : 0.002579544;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002718317;
        }
        pin ("B_F") {
            capacitance : 0.002757333;
            direction : "input";
            fall_capacitance : 0.002607617;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002757333;
        }
        pin ("X_T") {
            direction : "output";
            function : "(A_T&B_T)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01406841, 0.01291085, 0.009836467, 0.001715623, -0.01932584, -0.07329846, -0.2114164", \
                        "0.01386577, 0.01270784, 0.009635603, 0.001519152, -0.01951831, -0.07349128, -0.2116081", \
                        "0.0136083, 0.01244039, 0.00936754, 0.001274307, -0.01973826, -0.07369873, -0.211811", \
                        "0.01348848, 0.01230365, 0.00922171, 0.001156486, -0.01980621, -0.07373057, -0.2118255", \
                        "0.01395343, 0.01274113, 0.009626135, 0.001555097, -0.01937019, -0.07325222, -0.211323", \
                        "0.01573854, 0.01448335, 0.01130998, 0.00319238, -0.01773129, -0.0715776, -0.2096178", \
                        "0.02068765, 0.01934159, 0.01603844, 0.007780674, -0.01323647, -0.06708964, -0.2051024");
                }
                related_pin : "A_T";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.006859848, 0.008175036, 0.01149598, 0.01984211, 0.04098997, 0.09499316, 0.2331141", \
                        "0.006693734, 0.008008507, 0.01133034, 0.01968513, 0.04084252, 0.09484733, 0.2329665", \
                        "0.006465608, 0.007773506, 0.01108572, 0.0194462, 0.04062736, 0.09464566, 0.2327684", \
                        "0.006297949, 0.007587415, 0.01087628, 0.01923041, 0.04043965, 0.09448891, 0.2326279", \
                        "0.006510397, 0.007776643, 0.01102798, 0.01934724, 0.04055216, 0.09462356, 0.2327769", \
                        "0.007842944, 0.009082442, 0.01228417, 0.02053786, 0.04169436, 0.09575136, 0.2339065", \
                        "0.01240624, 0.01361135, 0.01674746, 0.02489669, 0.04594393, 0.09992551, 0.2380339");
                }
            }
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01634073, 0.01513652, 0.01196415, 0.003740635, -0.01736497, -0.07137772, -0.2095086", \
                        "0.01620577, 0.01498466, 0.01182147, 0.003611128, -0.01749072, -0.07150362, -0.2096364", \
                        "0.01602765, 0.01482558, 0.01166887, 0.003466084, -0.01762851, -0.07163358, -0.2097669", \
                        "0.01597416, 0.01475511, 0.01160331, 0.003435213, -0.01762648, -0.07161777, -0.2097457", \
                        "0.01643877, 0.01520351, 0.01203546, 0.003870102, -0.01717011, -0.07114458, -0.2092686", \
                        "0.01821633, 0.01694936, 0.01373905, 0.005539247, -0.01551374, -0.06949619, -0.2076335", \
                        "0.02313301, 0.0217952, 0.01848827, 0.01018937, -0.01094193, -0.0649868, -0.2031862");
                }
                related_pin : "B_T";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007070952, 0.008383098, 0.01168738, 0.01997279, 0.04102003, 0.09493916, 0.2330151", \
                        "0.006932179, 0.008243407, 0.01154778, 0.01984281, 0.04090228, 0.09482393, 0.2328981", \
                        "0.00671183, 0.008016344, 0.0113145, 0.01962602, 0.04072006, 0.09465826, 0.2327342", \
                        "0.006483871, 0.007779223, 0.01107261, 0.01940987, 0.04055917, 0.09453391, 0.2326189", \
                        "0.006471499, 0.007747897, 0.01101527, 0.0193458, 0.04053164, 0.09454976, 0.2326509", \
                        "0.007284926, 0.008524658, 0.01172799, 0.01998904, 0.0411522, 0.09519156, 0.2333107", \
                        "0.01109173, 0.01226854, 0.01532906, 0.02331575, 0.04416319, 0.09805891, 0.2361385");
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
                        "0.06301053, 0.06770493, 0.07791736, 0.09988226, 0.1505632, 0.2772142, 0.6007498", \
                        "0.0673892, 0.07208275, 0.08230039, 0.1042804, 0.1549683, 0.2816157, 0.6051491", \
                        "0.0784492, 0.08312777, 0.09335838, 0.1153944, 0.1661349, 0.2928113, 0.6163751", \
                        "0.1029374, 0.1078615, 0.1184215, 0.1407824, 0.1917153, 0.3184619, 0.6420628", \
                        "0.1392434, 0.1450005, 0.1570094, 0.1813026, 0.2339203, 0.3610195, 0.6845547", \
                        "0.1879264, 0.19524, 0.2100758, 0.2378601, 0.2929774, 0.4212695, 0.7455229", \
                        "0.2557137, 0.2650282, 0.284062, 0.3187753, 0.3801825, 0.5103075, 0.834717");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.06807634, 0.07463381, 0.08976416, 0.125224, 0.2132469, 0.4376941, 1.012144", \
                        "0.07204985, 0.07860505, 0.09373768, 0.1292327, 0.217293, 0.441717, 1.015948", \
                        "0.0819858, 0.08851402, 0.1036107, 0.1391255, 0.2272748, 0.451746, 1.026218", \
                        "0.1028034, 0.1095094, 0.1247665, 0.1603563, 0.2486011, 0.4732174, 1.047715", \
                        "0.1316285, 0.138718, 0.154556, 0.1907972, 0.2797543, 0.504403, 1.078901", \
                        "0.167032, 0.1755866, 0.1932299, 0.2304996, 0.3193576, 0.5450187, 1.119542", \
                        "0.2033407, 0.2147999, 0.2378527, 0.2806079, 0.3717115, 0.5978182, 1.172953");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01748328, 0.02151856, 0.03129833, 0.05560534, 0.1192243, 0.2868938, 0.7185473", \
                        "0.01749626, 0.02153054, 0.0313084, 0.05560375, 0.1192253, 0.2868711, 0.7186489", \
                        "0.01757601, 0.02161116, 0.03136893, 0.05562876, 0.1192262, 0.2868771, 0.7186297", \
                        "0.01917646, 0.02307977, 0.03249322, 0.05619048, 0.1193782, 0.2868976, 0.7184984", \
                        "0.02408881, 0.02802552, 0.03732211, 0.06042873, 0.1219871, 0.287465, 0.7186689", \
                        "0.03261444, 0.03710269, 0.04664028, 0.06838996, 0.1266493, 0.2900753, 0.7196377", \
                        "0.04514203, 0.05070579, 0.06219109, 0.08450172, 0.1378525, 0.2934315, 0.7215385");
                }
                related_pin : "A_T";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02748684, 0.03489638, 0.05389167, 0.1039394, 0.23556, 0.5747347, 1.442949", \
                        "0.02748605, 0.03489036, 0.05389344, 0.1039262, 0.2355815, 0.5747512, 1.443992", \
                        "0.0275054, 0.03492056, 0.05391649, 0.1039419, 0.235546, 0.5747802, 1.443789", \
                        "0.02888865, 0.03614994, 0.05477145, 0.104219, 0.2355481, 0.5747222, 1.443769", \
                        "0.03252337, 0.0393387, 0.0573001, 0.1062184, 0.2365906, 0.574813, 1.443832", \
                        "0.04137401, 0.04783731, 0.0639588, 0.1092795, 0.237889, 0.5762383, 1.444121", \
                        "0.05677197, 0.06489339, 0.08165194, 0.1223148, 0.2434056, 0.5785244, 1.44572");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.07050619, 0.07519736, 0.0854316, 0.1074962, 0.1583175, 0.285086, 0.6087454", \
                        "0.07506699, 0.07976429, 0.09001854, 0.1121029, 0.1629317, 0.2896999, 0.6132885", \
                        "0.08635972, 0.09105727, 0.1013324, 0.1234628, 0.1743214, 0.301107, 0.6247441", \
                        "0.1127873, 0.1175646, 0.1279715, 0.1502683, 0.201237, 0.3280623, 0.6516879", \
                        "0.1554643, 0.1610014, 0.1726726, 0.1965596, 0.2488483, 0.37585, 0.6994963", \
                        "0.2138298, 0.2208692, 0.2351056, 0.2620612, 0.3165484, 0.4445968, 0.7686802", \
                        "0.2957781, 0.3047176, 0.3228033, 0.3557904, 0.4154956, 0.5449345, 0.8691205");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.07311246, 0.07966217, 0.09473322, 0.1299716, 0.2176089, 0.4417279, 1.015686", \
                        "0.0772123, 0.08375899, 0.09883013, 0.1341049, 0.2217893, 0.4459125, 1.019816", \
                        "0.08575807, 0.09227891, 0.107329, 0.1426642, 0.2304783, 0.4546679, 1.028724", \
                        "0.1035346, 0.1101997, 0.1254156, 0.1609274, 0.2489461, 0.4732685, 1.047113", \
                        "0.1314468, 0.1385965, 0.1545491, 0.1907477, 0.2792439, 0.5037012, 1.077763", \
                        "0.1659678, 0.1744542, 0.1922712, 0.2299349, 0.3187296, 0.5436446, 1.117862", \
                        "0.1993453, 0.2105398, 0.2332424, 0.2760241, 0.3670185, 0.592249, 1.16665");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.018309, 0.02238165, 0.03218118, 0.05637954, 0.119749, 0.287273, 0.7187703", \
                        "0.01831128, 0.02237921, 0.03217404, 0.05637323, 0.1197475, 0.2872497, 0.7189359", \
                        "0.01834233, 0.02240488, 0.03218656, 0.05636725, 0.1197413, 0.2872741, 0.7189435", \
                        "0.01908124, 0.02302559, 0.03260792, 0.05657303, 0.1198051, 0.2872703, 0.7188423", \
                        "0.02351193, 0.02742129, 0.03677718, 0.06004721, 0.121803, 0.287618, 0.7189627", \
                        "0.03180954, 0.03603698, 0.04527898, 0.06714534, 0.1260446, 0.2899214, 0.7197689", \
                        "0.04357098, 0.0486893, 0.05941541, 0.08122356, 0.1355699, 0.2929263, 0.7215185");
                }
                related_pin : "B_T";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02749733, 0.03491174, 0.05391532, 0.1039686, 0.2355453, 0.5747662, 1.443539", \
                        "0.0274996, 0.03490874, 0.05391857, 0.1039656, 0.2355499, 0.5747819, 1.442801", \
                        "0.02752705, 0.03494737, 0.05394301, 0.1039693, 0.235578, 0.5747723, 1.443928", \
                        "0.02854637, 0.03583263, 0.05453711, 0.1041548, 0.2355396, 0.5747651, 1.442954", \
                        "0.03180663, 0.03889668, 0.05702552, 0.1056873, 0.2361026, 0.5747729, 1.443438", \
                        "0.03972679, 0.04659338, 0.06346435, 0.1092148, 0.2372172, 0.5753346, 1.444055", \
                        "0.05387757, 0.06210033, 0.07938725, 0.1211259, 0.2422729, 0.5768199, 1.444695");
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
                        "0.01396154, 0.01276228, 0.009650401, 0.00151971, -0.01952085, -0.0734956, -0.2116145", \
                        "0.01377314, 0.01257149, 0.009458267, 0.001330511, -0.01970571, -0.07367777, -0.2117954", \
                        "0.01362857, 0.01242133, 0.009299266, 0.00117079, -0.0198583, -0.07382513, -0.2119402", \
                        "0.01364364, 0.01242261, 0.009283487, 0.001156073, -0.01985135, -0.0738003, -0.2119068", \
                        "0.01415693, 0.01290921, 0.009735269, 0.001587498, -0.01941181, -0.07334625, -0.2114456", \
                        "0.01583769, 0.01454345, 0.01130957, 0.003108518, -0.01791924, -0.07186764, -0.2099785", \
                        "0.02028283, 0.01890815, 0.01556612, 0.007268934, -0.01382561, -0.06782998, -0.205999");
                }
                related_pin : "A_F";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.00701858, 0.00840341, 0.01183225, 0.02027835, 0.04148921, 0.09552606, 0.2336632", \
                        "0.006924241, 0.008299567, 0.01171762, 0.02017231, 0.04139793, 0.09543784, 0.2335768", \
                        "0.006688091, 0.008037317, 0.01142665, 0.01989345, 0.04116911, 0.09524339, 0.2333931", \
                        "0.006445315, 0.007765417, 0.01111561, 0.01956755, 0.04088497, 0.09501109, 0.2331878", \
                        "0.006543255, 0.007830507, 0.01112753, 0.01952898, 0.04084477, 0.09501806, 0.2332344", \
                        "0.007747856, 0.008986292, 0.01219251, 0.02048082, 0.04172858, 0.09590853, 0.2341627", \
                        "0.01197153, 0.01314833, 0.01621512, 0.02421855, 0.04508939, 0.09907709, 0.2373096");
                }
            }
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01596343, 0.01475324, 0.01160761, 0.003401179, -0.01773449, -0.07177766, -0.209931", \
                        "0.01582377, 0.01461113, 0.01146448, 0.003262596, -0.01786746, -0.0719085, -0.2100615", \
                        "0.01568349, 0.01446721, 0.01131703, 0.003120532, -0.01800027, -0.07203721, -0.2101896", \
                        "0.0155292, 0.01430579, 0.01115322, 0.002979004, -0.018108, -0.07212706, -0.2102741", \
                        "0.01550628, 0.01426722, 0.01110165, 0.00294457, -0.01809779, -0.0720873, -0.2102254", \
                        "0.01629301, 0.0150185, 0.01180833, 0.003623746, -0.01740574, -0.07137388, -0.2095081", \
                        "0.01936577, 0.01802205, 0.01471819, 0.006447457, -0.01463287, -0.068625, -0.2067864");
                }
                related_pin : "B_F";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.008554807, 0.00987056, 0.01317575, 0.02147564, 0.04257636, 0.09655342, 0.2346638", \
                        "0.008440365, 0.009754011, 0.01305818, 0.0213674, 0.04247651, 0.09645089, 0.2345592", \
                        "0.008282424, 0.009584273, 0.01287655, 0.02119618, 0.04233121, 0.09631749, 0.2344223", \
                        "0.00812322, 0.009411291, 0.01268965, 0.02101447, 0.04217985, 0.09618968, 0.2343016", \
                        "0.00822525, 0.009492475, 0.01274156, 0.02104373, 0.04221256, 0.09624338, 0.2343638", \
                        "0.009188465, 0.01042572, 0.01362152, 0.02186315, 0.04299182, 0.09701195, 0.2351317", \
                        "0.01248904, 0.01367099, 0.01675428, 0.02480959, 0.04575123, 0.09966458, 0.2377317");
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
                        "0.09791274, 0.1042144, 0.1175689, 0.1444549, 0.2003238, 0.3291392, 0.6527634", \
                        "0.1006993, 0.1069851, 0.1203292, 0.1472185, 0.2030978, 0.3319172, 0.6556097", \
                        "0.1097496, 0.1160061, 0.1293091, 0.1561898, 0.2120812, 0.3409144, 0.6646038", \
                        "0.133978, 0.1401768, 0.153418, 0.1802969, 0.2362403, 0.3651113, 0.6888206", \
                        "0.1792965, 0.186017, 0.2001763, 0.2285402, 0.2860179, 0.4152658, 0.7389457", \
                        "0.2438849, 0.2519626, 0.268434, 0.2993899, 0.359403, 0.4916462, 0.8166129", \
                        "0.3420645, 0.3518803, 0.3721674, 0.4093713, 0.4750416, 0.6092408, 0.9352238");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.05175366, 0.05782245, 0.07234525, 0.1075884, 0.1958181, 0.4204326, 0.9945952", \
                        "0.05655634, 0.06259361, 0.07708126, 0.1123528, 0.2006359, 0.425247, 0.9994439", \
                        "0.06750248, 0.07344907, 0.08782668, 0.123131, 0.2115884, 0.4363256, 1.010571", \
                        "0.0865635, 0.09260509, 0.1070946, 0.1423607, 0.2309184, 0.455877, 1.030276", \
                        "0.111069, 0.1175545, 0.1323508, 0.1677215, 0.2565816, 0.4816183, 1.05609", \
                        "0.1372659, 0.145298, 0.1619166, 0.1979815, 0.286546, 0.5120118, 1.086653", \
                        "0.1508431, 0.1617316, 0.1836461, 0.224542, 0.3142458, 0.5398508, 1.114756");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02564911, 0.03042645, 0.0414002, 0.06663068, 0.128272, 0.2909352, 0.7203201", \
                        "0.02564225, 0.03041902, 0.04139294, 0.0666204, 0.1282707, 0.2909223, 0.7203535", \
                        "0.02562754, 0.03041442, 0.04139858, 0.06662681, 0.1282657, 0.2909263, 0.7204095", \
                        "0.02563207, 0.03044208, 0.04144167, 0.06665743, 0.1282657, 0.2909231, 0.7203968", \
                        "0.02977724, 0.03445899, 0.04529411, 0.07039653, 0.1307459, 0.2914941, 0.7203727", \
                        "0.038532, 0.04341027, 0.05388572, 0.07732345, 0.136534, 0.2969152, 0.7223121", \
                        "0.05085441, 0.0566793, 0.06885366, 0.09258516, 0.1473487, 0.3007523, 0.7264536");
                }
                related_pin : "A_F";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02369817, 0.03129487, 0.05113162, 0.1026907, 0.2353077, 0.5747479, 1.443703", \
                        "0.02369985, 0.03129935, 0.05113576, 0.1026841, 0.2353194, 0.5747616, 1.44352", \
                        "0.0237813, 0.03136527, 0.05116404, 0.1026923, 0.2353061, 0.5747537, 1.443536", \
                        "0.02533972, 0.03269971, 0.05193304, 0.1029088, 0.2352953, 0.5748669, 1.443081", \
                        "0.02945304, 0.03596427, 0.05394023, 0.1038516, 0.2357859, 0.5748061, 1.44359", \
                        "0.03846983, 0.04453746, 0.0603558, 0.1064234, 0.2363827, 0.5756044, 1.443828", \
                        "0.05345219, 0.06107172, 0.07706317, 0.1176348, 0.2402704, 0.5766702, 1.444402");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.110912, 0.1171821, 0.1304441, 0.1571476, 0.2128202, 0.3414827, 0.6650407", \
                        "0.1151714, 0.1214262, 0.1346806, 0.1613972, 0.2170822, 0.3457525, 0.6693477", \
                        "0.1247886, 0.1310239, 0.1442571, 0.1709786, 0.2266827, 0.3553612, 0.6789158", \
                        "0.1456682, 0.151892, 0.1651339, 0.1919378, 0.2477267, 0.3764493, 0.7000407", \
                        "0.1841951, 0.190982, 0.2052779, 0.2336051, 0.2906667, 0.4197331, 0.7433372", \
                        "0.2448606, 0.252704, 0.2690777, 0.3006202, 0.3615606, 0.4934958, 0.8177251", \
                        "0.3436269, 0.3531029, 0.3728337, 0.4099985, 0.4774239, 0.6135083, 0.9388208");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.05707316, 0.06304525, 0.07733346, 0.1122163, 0.2001486, 0.4246797, 0.9987831", \
                        "0.06181622, 0.06778064, 0.08206302, 0.1169811, 0.2049561, 0.4294629, 1.003627", \
                        "0.07318981, 0.07909849, 0.09332132, 0.1282695, 0.2163415, 0.4408765, 1.015092", \
                        "0.0955198, 0.1014884, 0.1158028, 0.1507379, 0.2388907, 0.4635244, 1.037634", \
                        "0.1260149, 0.1323584, 0.1469672, 0.1820747, 0.2704491, 0.4951511, 1.069391", \
                        "0.1614546, 0.1690435, 0.1850273, 0.2206209, 0.3087894, 0.533717, 1.107994", \
                        "0.1908297, 0.2008409, 0.2209388, 0.2596003, 0.347995, 0.5726021, 1.146859");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02569627, 0.03049298, 0.04150735, 0.06679049, 0.1284098, 0.2909638, 0.7204091", \
                        "0.02569604, 0.03049308, 0.04150375, 0.06678691, 0.128406, 0.290973, 0.7203928", \
                        "0.02569981, 0.0304998, 0.04151195, 0.06678733, 0.1283923, 0.290947, 0.7203392", \
                        "0.0258012, 0.03060108, 0.04159046, 0.0668023, 0.1283883, 0.2909702, 0.7204188", \
                        "0.02910693, 0.03401721, 0.04506969, 0.06994708, 0.1302128, 0.2913928, 0.7203481", \
                        "0.0356328, 0.04092666, 0.05252396, 0.07764156, 0.1371599, 0.2957093, 0.7213678", \
                        "0.04629541, 0.05239152, 0.0653578, 0.09143855, 0.1492724, 0.3020283, 0.7242693");
                }
                related_pin : "B_F";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02453233, 0.03207632, 0.05175239, 0.1030671, 0.2354926, 0.5749955, 1.443813", \
                        "0.02451539, 0.03206366, 0.05174574, 0.1030633, 0.2354808, 0.5748818, 1.443525", \
                        "0.02445615, 0.03202076, 0.0517195, 0.10305, 0.235484, 0.5747624, 1.443726", \
                        "0.02558417, 0.03287816, 0.0521709, 0.1031183, 0.2354831, 0.5747818, 1.443791", \
                        "0.02899367, 0.03564174, 0.05385863, 0.1039627, 0.2358704, 0.5749867, 1.443537", \
                        "0.03672651, 0.04277735, 0.0589453, 0.1058755, 0.2363352, 0.5754474, 1.443648", \
                        "0.04956345, 0.05652503, 0.07190316, 0.1135092, 0.2382337, 0.5759314, 1.444536");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
