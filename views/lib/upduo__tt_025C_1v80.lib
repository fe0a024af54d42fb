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
            value : 0.003411178;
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
            capacitance : 0.002545917;
            direction : "input";
            fall_capacitance : 0.002424061;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002545917;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "-0.00173616, -0.00291894, -0.006054464, -0.01424249, -0.03532184, -0.08931085, -0.2274337", \
                        "-0.001969217, -0.003124775, -0.006202108, -0.01432361, -0.03535933, -0.08932733, -0.2274413", \
                        "-0.002204977, -0.003368616, -0.006420932, -0.01447009, -0.03543406, -0.08936039, -0.2274553", \
                        "-0.002291167, -0.003509817, -0.006621641, -0.01466662, -0.03556039, -0.08942209, -0.2274819", \
                        "-0.001887045, -0.00322971, -0.006527207, -0.01474399, -0.03568697, -0.08950631, -0.2275222", \
                        "-7.02564e-05, -0.001637891, -0.005365587, -0.01412912, -0.03548323, -0.08947692, -0.2275246", \
                        "0.005207682, 0.003355356, -0.001016214, -0.01099055, -0.03374833, -0.08866297, -0.2271671");
                }
                related_pin : "A";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.008788154, 0.01016915, 0.01355896, 0.02195425, 0.04315089, 0.09719476, 0.2353463", \
                        "0.008573252, 0.009936248, 0.01334332, 0.02180881, 0.04307745, 0.09716416, 0.2353337", \
                        "0.008490128, 0.00979952, 0.0131419, 0.02160433, 0.04294299, 0.09709756, 0.2353067", \
                        "0.008668958, 0.009919994, 0.01315162, 0.02148139, 0.04278045, 0.09698956, 0.2352527", \
                        "0.009404168, 0.01058738, 0.01368388, 0.02178523, 0.04282779, 0.09691756, 0.2351897", \
                        "0.01149593, 0.01256803, 0.0154612, 0.02322577, 0.04376901, 0.09733516, 0.2353067", \
                        "0.0169329, 0.01781125, 0.02033326, 0.02752291, 0.04723617, 0.09966976, 0.2365127");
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
                        "0.01739439, 0.02057992, 0.0284161, 0.04797186, 0.09757342, 0.224207, 0.547997", \
                        "0.02189364, 0.02511503, 0.03305042, 0.05273402, 0.1024241, 0.2291013, 0.5529102", \
                        "0.02995114, 0.03462675, 0.0441264, 0.06391225, 0.113706, 0.2404528, 0.564295", \
                        "0.0396412, 0.04695338, 0.0618761, 0.0891334, 0.1399794, 0.2667312, 0.5905945", \
                        "0.04981978, 0.06093581, 0.08389382, 0.1263648, 0.1982386, 0.3277503, 0.651396", \
                        "0.056316, 0.07296754, 0.1075147, 0.1722587, 0.2836263, 0.464371, 0.7924013", \
                        "0.04729051, 0.07177467, 0.1230769, 0.2201216, 0.3894454, 0.6688863, 1.113615");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02495456, 0.03072739, 0.04489893, 0.07998229, 0.1685068, 0.3941603, 0.9709527", \
                        "0.02937046, 0.03503198, 0.04920844, 0.0845078, 0.1732812, 0.3990864, 0.97595", \
                        "0.04049082, 0.04657074, 0.06036774, 0.0955329, 0.1845037, 0.4105402, 0.9875374", \
                        "0.05669163, 0.06627732, 0.08575429, 0.1224463, 0.2110428, 0.4371727, 1.014338", \
                        "0.07863852, 0.09312374, 0.1231714, 0.1784478, 0.2741615, 0.4994322, 1.076429", \
                        "0.1106867, 0.1309473, 0.1745054, 0.2586225, 0.4034255, 0.6458535, 1.220905", \
                        "0.1625067, 0.190003, 0.2497813, 0.3694524, 0.5884979, 0.9515073, 1.559024");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01106128, 0.01499047, 0.02507244, 0.05089087, 0.1169499, 0.2859226, 0.7181169", \
                        "0.01174262, 0.01525252, 0.02507617, 0.05089107, 0.1169502, 0.2859248, 0.7181172", \
                        "0.01793975, 0.0211175, 0.02847189, 0.05136489, 0.1169505, 0.2859223, 0.7181193", \
                        "0.02951982, 0.03415307, 0.04376178, 0.06272541, 0.1189323, 0.2859242, 0.7181242", \
                        "0.04994371, 0.05687355, 0.0712276, 0.09810913, 0.1470934, 0.2902998, 0.7181244", \
                        "0.08807873, 0.09821831, 0.1192613, 0.1591983, 0.2293244, 0.3536568, 0.7254013", \
                        "0.1628767, 0.1775552, 0.208409, 0.266798, 0.3705428, 0.5464656, 0.8613494");
                }
                related_pin : "A";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02210662, 0.03008334, 0.0504741, 0.1025936, 0.2358579, 0.5766954, 1.448453", \
                        "0.02214646, 0.03008649, 0.05047442, 0.1025938, 0.2358595, 0.5766934, 1.448453", \
                        "0.02785947, 0.03386166, 0.05150913, 0.1025951, 0.2358602, 0.5766991, 1.448453", \
                        "0.04403834, 0.05122299, 0.06573892, 0.1076369, 0.2358625, 0.5766959, 1.448453", \
                        "0.06910205, 0.08015732, 0.1024518, 0.1435761, 0.2488621, 0.5767, 1.448466", \
                        "0.1097881, 0.1260676, 0.1606053, 0.2240608, 0.3315767, 0.6038901, 1.448475", \
                        "0.1860226, 0.2072467, 0.2548983, 0.3509978, 0.5173422, 0.7881861, 1.49935");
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
        cell_leakage_power : 1.306878;
        leakage_power () {
            value : 0.8745758;
            when : "!A_T&!A_F&!B_T&!B_F";
        }
        leakage_power () {
            value : 0.6366151;
            when : "!A_T&!A_F&!B_T&B_F";
        }
        leakage_power () {
            value : 0.8746622;
            when : "!A_T&!A_F&B_T&!B_F";
        }
        leakage_power () {
            value : 0.8711514;
            when : "!A_T&A_F&!B_T&!B_F";
        }
        leakage_power () {
            value : 0.4499021;
            when : "!A_T&A_F&!B_T&B_F";
        }
        leakage_power () {
            value : 0.8712409;
            when : "!A_T&A_F&B_T&!B_F";
        }
        leakage_power () {
            value : 0.8796662;
            when : "A_T&!A_F&!B_T&!B_F";
        }
        leakage_power () {
            value : 0.6417055;
            when : "A_T&!A_F&!B_T&B_F";
        }
        leakage_power () {
            value : 1.306878;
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
            capacitance : 0.002705756;
            direction : "input";
            fall_capacitance : 0.002652028;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002705756;
        }
        pin ("A_F") {
            capacitance : 0.00274685;
            direction : "input";
            fall_capacitance : 0.002428428;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00274685;
        }
        pin ("B_T") {
            capacitance : 0.002718244;
            direction : "input";
            fall_capacitance : 0.002579406;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002718244;
        }
        pin ("B_F") {
            capacitance : 0.00275725;
            direction : "input";
            fall_capacitance : 0.002607539;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00275725;
        }
        pin ("X_T") {
            direction : "output";
            function : "(A_T&B_T)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01406669, 0.01291035, 0.009835915, 0.001714513, -0.01932716, -0.07330088, -0.211418", \
                        "0.01386478, 0.01270699, 0.009634729, 0.001519213, -0.01951901, -0.07349199, -0.2116091", \
                        "0.01360745, 0.01244012, 0.009367501, 0.001273585, -0.01974001, -0.07369953, -0.211811", \
                        "0.01348864, 0.0123038, 0.009221791, 0.001156603, -0.01980607, -0.07373053, -0.2118255", \
                        "0.01395404, 0.01274171, 0.009626629, 0.001555519, -0.01936979, -0.07325183, -0.2113226", \
                        "0.01573903, 0.01448393, 0.01131038, 0.003192673, -0.01773112, -0.07157735, -0.2096177", \
                        "0.02068873, 0.01934177, 0.01603862, 0.007780675, -0.01323683, -0.06709, -0.2051029");
                }
                related_pin : "A_T";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.006860131, 0.008175571, 0.01149675, 0.01984319, 0.04099231, 0.09499711, 0.2331253", \
                        "0.006693991, 0.008008873, 0.01133088, 0.01968605, 0.04084453, 0.09485131, 0.2329777", \
                        "0.006465895, 0.007773757, 0.01108617, 0.01944701, 0.04062943, 0.09464971, 0.2327797", \
                        "0.006298189, 0.007587745, 0.01087674, 0.01923119, 0.04044151, 0.09449491, 0.2326375", \
                        "0.006510517, 0.007776799, 0.01102828, 0.01934819, 0.04055419, 0.09462811, 0.2327869", \
                        "0.007843165, 0.009082861, 0.01228463, 0.02053835, 0.04169557, 0.09575491, 0.2339155", \
                        "0.01240624, 0.01361175, 0.01674764, 0.02489759, 0.04594537, 0.09992911, 0.2380375");
                }
            }
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01634902, 0.01513478, 0.01196593, 0.003744559, -0.01736516, -0.07137344, -0.2095056", \
                        "0.01620594, 0.01499398, 0.01183168, 0.003617726, -0.01748974, -0.07149865, -0.2096317", \
                        "0.01603882, 0.01482528, 0.01166936, 0.0034725, -0.01762287, -0.07162845, -0.2097611", \
                        "0.01597936, 0.01476013, 0.01160842, 0.003440023, -0.01762268, -0.07161272, -0.2097406", \
                        "0.01644381, 0.01520838, 0.01204015, 0.003874665, -0.01716521, -0.07113992, -0.2092645", \
                        "0.01822007, 0.01695303, 0.01374259, 0.005542778, -0.01551036, -0.06949296, -0.2076302", \
                        "0.02313478, 0.02179664, 0.018489, 0.01018947, -0.01094107, -0.06498648, -0.2031866");
                }
                related_pin : "B_T";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007071271, 0.008383525, 0.01168796, 0.01997369, 0.04102219, 0.09494491, 0.2330263", \
                        "0.006932473, 0.008243773, 0.01154832, 0.01984373, 0.04090429, 0.09482791, 0.2329075", \
                        "0.006712243, 0.008016793, 0.01131502, 0.01962701, 0.04072213, 0.09466231, 0.2327437", \
                        "0.006484111, 0.007779625, 0.01107314, 0.01941083, 0.04056121, 0.09453811, 0.2326303", \
                        "0.006471799, 0.007748233, 0.01101575, 0.01934693, 0.04053385, 0.09455431, 0.2326609", \
                        "0.007285363, 0.008525149, 0.01172854, 0.01998971, 0.04115359, 0.09519691, 0.2333197", \
                        "0.01109182, 0.0122689, 0.01532942, 0.02331701, 0.04416535, 0.09806431, 0.2361439");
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
                        "0.06301058, 0.06770469, 0.07791618, 0.09988024, 0.1505622, 0.2772077, 0.6006627", \
                        "0.06739002, 0.07208178, 0.08230027, 0.1042781, 0.1549675, 0.2816147, 0.60507", \
                        "0.07844593, 0.08312334, 0.09335424, 0.1153892, 0.1661318, 0.2928067, 0.6162735", \
                        "0.1029316, 0.107856, 0.1184163, 0.1407769, 0.1917105, 0.3184558, 0.6419536", \
                        "0.1392399, 0.1449879, 0.1570005, 0.1812933, 0.233911, 0.3610077, 0.6844672", \
                        "0.187899, 0.1952095, 0.2100555, 0.2378367, 0.2929561, 0.421244, 0.7454681", \
                        "0.2556768, 0.2649191, 0.2840282, 0.3187266, 0.3801452, 0.5102721, 0.8345949");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.0680712, 0.07463002, 0.08976009, 0.1252226, 0.2132344, 0.4376488, 1.011571", \
                        "0.07204411, 0.078601, 0.0937347, 0.1292309, 0.2172802, 0.441701, 1.015619", \
                        "0.08197901, 0.08850876, 0.1036069, 0.139123, 0.2272612, 0.4517377, 1.025668", \
                        "0.1027989, 0.1095054, 0.1247617, 0.1603526, 0.248587, 0.4731763, 1.047157", \
                        "0.1316192, 0.1387101, 0.1545481, 0.1907887, 0.2797458, 0.5043694, 1.078385", \
                        "0.1669981, 0.1755594, 0.1932143, 0.2304862, 0.3193395, 0.5450002, 1.119032", \
                        "0.2033044, 0.2147537, 0.2378195, 0.2805899, 0.3717055, 0.5977832, 1.172868");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01747941, 0.02151324, 0.03129674, 0.05559968, 0.1192124, 0.2868299, 0.7184316", \
                        "0.01749271, 0.02152664, 0.03130411, 0.05560187, 0.1192129, 0.2868302, 0.7184313", \
                        "0.01757541, 0.02160846, 0.03136951, 0.05562783, 0.1192167, 0.2868333, 0.7184335", \
                        "0.01917886, 0.02308293, 0.0324927, 0.05619405, 0.1193693, 0.2868453, 0.7184372", \
                        "0.02410833, 0.02803894, 0.03733576, 0.06043485, 0.1219982, 0.2874053, 0.7184354", \
                        "0.03263812, 0.03717098, 0.04668085, 0.0684127, 0.1266792, 0.2900674, 0.719535", \
                        "0.04541042, 0.05078076, 0.06248433, 0.08475326, 0.1379794, 0.2934162, 0.7214416");
                }
                related_pin : "A_T";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.0274825, 0.03488785, 0.05389001, 0.1039328, 0.2355127, 0.574681, 1.442506", \
                        "0.02748211, 0.03488826, 0.05388954, 0.1039314, 0.235513, 0.5746795, 1.4425", \
                        "0.02750519, 0.03491883, 0.05391511, 0.1039377, 0.2355136, 0.5746811, 1.442499", \
                        "0.02889041, 0.03615157, 0.05477679, 0.1042258, 0.2355421, 0.5746812, 1.442499", \
                        "0.03253842, 0.03936394, 0.05730154, 0.1062316, 0.23658, 0.5747179, 1.442502", \
                        "0.04141455, 0.04788601, 0.06403154, 0.1093387, 0.2378233, 0.5761904, 1.442723", \
                        "0.05695137, 0.06504158, 0.08181563, 0.1224095, 0.2434549, 0.5784393, 1.44447");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.0705059, 0.07519621, 0.08542984, 0.1074931, 0.1583166, 0.2850853, 0.6086613", \
                        "0.07506567, 0.07976406, 0.09001732, 0.1121006, 0.1629312, 0.2896998, 0.6132747", \
                        "0.08635697, 0.09105348, 0.1013278, 0.1234567, 0.1743178, 0.3010963, 0.6246733", \
                        "0.1127817, 0.117558, 0.1279656, 0.1502595, 0.2012306, 0.3280477, 0.6516357", \
                        "0.155447, 0.1609885, 0.1726585, 0.1965459, 0.2488373, 0.3758396, 0.6993931", \
                        "0.2138165, 0.2208367, 0.2350765, 0.2620378, 0.3165266, 0.4445656, 0.7686532", \
                        "0.2956996, 0.3046502, 0.3227298, 0.355704, 0.4154608, 0.5449026, 0.8690057");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.0731084, 0.07965769, 0.09472969, 0.1299701, 0.2175974, 0.4416868, 1.01543", \
                        "0.07720903, 0.0837543, 0.09882636, 0.1341035, 0.2217773, 0.4458744, 1.01961", \
                        "0.0857531, 0.09227352, 0.1073239, 0.1426618, 0.2304655, 0.4546271, 1.02837", \
                        "0.1035302, 0.1101956, 0.1254106, 0.1609228, 0.2489354, 0.4732381, 1.047015", \
                        "0.1314382, 0.138588, 0.1545378, 0.1907405, 0.279236, 0.5036753, 1.0775", \
                        "0.1659458, 0.1744346, 0.1922543, 0.2299147, 0.3187119, 0.5436221, 1.117496", \
                        "0.1992922, 0.2104991, 0.2331891, 0.2760052, 0.3669961, 0.5921813, 1.166358");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01830641, 0.02237619, 0.03217393, 0.05637337, 0.1197484, 0.2871645, 0.7186768", \
                        "0.01830773, 0.02237516, 0.03216698, 0.05636405, 0.1197446, 0.2871636, 0.7186759", \
                        "0.01833971, 0.02240351, 0.03218393, 0.05636575, 0.1197414, 0.2871656, 0.7186771", \
                        "0.01909746, 0.02303877, 0.03261193, 0.05657678, 0.1198009, 0.2871699, 0.7186817", \
                        "0.02352704, 0.02743439, 0.03678369, 0.06005327, 0.121799, 0.2875542, 0.7187122", \
                        "0.03193297, 0.0360648, 0.04533433, 0.06719777, 0.1260454, 0.2899135, 0.7196619", \
                        "0.04366808, 0.04892552, 0.05954554, 0.08140986, 0.1356572, 0.2928847, 0.7214539");
                }
                related_pin : "B_T";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02749266, 0.0349033, 0.053916, 0.103963, 0.2355203, 0.5746801, 1.442504", \
                        "0.02749555, 0.03490625, 0.05391808, 0.1039596, 0.2355208, 0.5746791, 1.442502", \
                        "0.02752698, 0.03494214, 0.05394493, 0.1039657, 0.2355189, 0.5746794, 1.442497", \
                        "0.02855082, 0.03583115, 0.05453731, 0.1041575, 0.2355382, 0.5746809, 1.442499", \
                        "0.03183271, 0.03891229, 0.0570345, 0.1056976, 0.2360763, 0.574702, 1.442503", \
                        "0.03975057, 0.0466566, 0.06350521, 0.1092654, 0.2371758, 0.5753208, 1.442595", \
                        "0.05403797, 0.06229032, 0.07947053, 0.1212777, 0.2423377, 0.5767607, 1.443375");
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
                        "0.01396097, 0.0127614, 0.009649165, 0.001518853, -0.01952178, -0.07349651, -0.2116149", \
                        "0.01377253, 0.0125711, 0.009457771, 0.001330321, -0.01970592, -0.07367813, -0.2117955", \
                        "0.01362841, 0.01242124, 0.009299137, 0.001170769, -0.01985825, -0.07382512, -0.2119402", \
                        "0.0136438, 0.01242273, 0.009283477, 0.001156117, -0.01985123, -0.07380013, -0.2119067", \
                        "0.01415714, 0.01290931, 0.009735259, 0.001587487, -0.01941169, -0.07334608, -0.2114454", \
                        "0.01583774, 0.01454342, 0.0113095, 0.003108307, -0.01791938, -0.07186776, -0.2099785", \
                        "0.02028373, 0.01890869, 0.0155663, 0.007268575, -0.01382579, -0.06783034, -0.2059997");
                }
                related_pin : "A_F";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007018883, 0.008403767, 0.01183277, 0.02027943, 0.04149119, 0.09553109, 0.2336736", \
                        "0.006924545, 0.008299889, 0.01171805, 0.02017323, 0.04139993, 0.09544289, 0.2335872", \
                        "0.006687917, 0.008037269, 0.01142683, 0.01989423, 0.04117097, 0.09524849, 0.2334036", \
                        "0.006445169, 0.007765415, 0.01111595, 0.01956825, 0.04088675, 0.09501629, 0.2331984", \
                        "0.006543359, 0.007830701, 0.01112796, 0.01952973, 0.04084661, 0.09502169, 0.2332434", \
                        "0.007748513, 0.008986913, 0.01219334, 0.02048157, 0.04172987, 0.09591269, 0.2341722", \
                        "0.01197146, 0.01314864, 0.01621566, 0.02421927, 0.04509101, 0.09908069, 0.237315");
                }
            }
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01596443, 0.01475393, 0.01160831, 0.003402217, -0.01773347, -0.07177667, -0.2099304", \
                        "0.01582513, 0.01461235, 0.0114657, 0.003263959, -0.01786631, -0.07190719, -0.2100603", \
                        "0.01568513, 0.01446885, 0.01131867, 0.003122209, -0.0179986, -0.07203564, -0.2101881", \
                        "0.01553107, 0.01430763, 0.01115514, 0.002980963, -0.01810605, -0.0721253, -0.2102724", \
                        "0.01550783, 0.01426864, 0.01110303, 0.002946025, -0.0180963, -0.07208598, -0.2102242", \
                        "0.01629326, 0.0150189, 0.01180845, 0.003623797, -0.0174056, -0.07137385, -0.2095082", \
                        "0.01936811, 0.01802349, 0.01471909, 0.006448357, -0.01463214, -0.06862464, -0.2067862");
                }
                related_pin : "B_F";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.008560651, 0.009876326, 0.01318161, 0.02148205, 0.04258383, 0.09656399, 0.2346796", \
                        "0.008446091, 0.009759714, 0.01306387, 0.02137366, 0.04248354, 0.09646136, 0.2345751", \
                        "0.0082881, 0.009589987, 0.01288201, 0.0212026, 0.04233876, 0.0963263, 0.2344383", \
                        "0.008128036, 0.009416153, 0.01269486, 0.02101977, 0.04218671, 0.09620017, 0.2343157", \
                        "0.008229712, 0.00949713, 0.01274601, 0.02104896, 0.04221897, 0.09625204, 0.2343784", \
                        "0.009192891, 0.01042987, 0.01362608, 0.02186712, 0.04299718, 0.09701982, 0.2351444", \
                        "0.01249029, 0.0136721, 0.01675553, 0.02481099, 0.04575367, 0.09967087, 0.2377379");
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
                        "0.09791295, 0.1042139, 0.1175679, 0.144452, 0.2003191, 0.3291339, 0.6527573", \
                        "0.1006997, 0.1069856, 0.1203275, 0.1472157, 0.2030931, 0.3319148, 0.6555419", \
                        "0.1097478, 0.1160045, 0.1293069, 0.1561837, 0.2120745, 0.3409073, 0.6645402", \
                        "0.1339713, 0.1401699, 0.153411, 0.1802885, 0.2362308, 0.3651043, 0.6887568", \
                        "0.1792889, 0.1860075, 0.2001619, 0.2285272, 0.2860052, 0.4152529, 0.7388755", \
                        "0.2438624, 0.2519281, 0.2684141, 0.2993512, 0.3593724, 0.4916192, 0.8165812", \
                        "0.3419761, 0.3518518, 0.3720956, 0.4093303, 0.4749961, 0.6091971, 0.9351483");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.05175147, 0.05781901, 0.07234344, 0.107585, 0.1958003, 0.4204006, 0.994485", \
                        "0.05655358, 0.06259069, 0.07707904, 0.1123491, 0.2006165, 0.4252308, 0.9993134", \
                        "0.06750049, 0.07344508, 0.08782575, 0.123127, 0.2115707, 0.4363057, 1.010433", \
                        "0.0865608, 0.09260139, 0.1070928, 0.1423572, 0.2309137, 0.4558277, 1.030048", \
                        "0.1110607, 0.1175475, 0.1323442, 0.167719, 0.2565769, 0.4815953, 1.055934", \
                        "0.1372432, 0.1452782, 0.1619046, 0.1979729, 0.2865321, 0.511985, 1.086475", \
                        "0.1508094, 0.1616799, 0.1836082, 0.2245281, 0.3142222, 0.5398232, 1.114708");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02564733, 0.03042243, 0.04139207, 0.06661934, 0.1282691, 0.2908974, 0.7202164", \
                        "0.02563908, 0.03041843, 0.04138493, 0.06660916, 0.1282625, 0.2908993, 0.7202187", \
                        "0.02562896, 0.0304164, 0.04139206, 0.06661428, 0.1282598, 0.2908959, 0.7202187", \
                        "0.02563432, 0.03044724, 0.04144249, 0.06663996, 0.1282625, 0.2908941, 0.7202202", \
                        "0.02980306, 0.0344745, 0.04531096, 0.07039881, 0.1307582, 0.2914964, 0.7202519", \
                        "0.03855297, 0.04348375, 0.05392517, 0.07736332, 0.1365564, 0.2969339, 0.7221409", \
                        "0.05093657, 0.05675187, 0.06900939, 0.09274873, 0.1474204, 0.3008158, 0.7264416");
                }
                related_pin : "A_F";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02369862, 0.03129482, 0.05112266, 0.1026732, 0.2352611, 0.5745981, 1.44254", \
                        "0.02370067, 0.03129957, 0.05112676, 0.1026727, 0.2352634, 0.5745986, 1.442542", \
                        "0.02378314, 0.03136765, 0.05116007, 0.1026782, 0.2352625, 0.5746043, 1.442538", \
                        "0.02534659, 0.03270642, 0.05193855, 0.1029147, 0.2352661, 0.5746054, 1.442537", \
                        "0.02945727, 0.0359817, 0.05395457, 0.1038607, 0.2357826, 0.5746216, 1.442543", \
                        "0.03852281, 0.0446054, 0.06037264, 0.1064543, 0.2363972, 0.5753274, 1.442687", \
                        "0.05386719, 0.0612792, 0.0772934, 0.1177087, 0.2402975, 0.576672, 1.443498");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1109317, 0.1172009, 0.1304636, 0.1571661, 0.2128342, 0.3414967, 0.6650279", \
                        "0.11519, 0.1214442, 0.1346983, 0.1614127, 0.2170958, 0.3457658, 0.6692999", \
                        "0.1248069, 0.131042, 0.144274, 0.1709946, 0.2266966, 0.3553741, 0.6789099", \
                        "0.1456809, 0.1519034, 0.1651478, 0.1919471, 0.247737, 0.3764572, 0.7000073", \
                        "0.1841998, 0.1909883, 0.2052846, 0.2336125, 0.2906716, 0.4197373, 0.7432865", \
                        "0.2448477, 0.2526929, 0.2690547, 0.3006005, 0.3615408, 0.4934754, 0.8176878", \
                        "0.3435654, 0.3530585, 0.3727828, 0.409944, 0.4773829, 0.6134642, 0.9387575");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.05707099, 0.06304334, 0.07733143, 0.1122138, 0.2001379, 0.4246124, 0.9986892", \
                        "0.06181329, 0.06777722, 0.0820605, 0.1169787, 0.2049345, 0.4294032, 1.003466", \
                        "0.07318749, 0.07909481, 0.09331877, 0.1282659, 0.216318, 0.4408249, 1.014884", \
                        "0.09551635, 0.1014849, 0.1157988, 0.150734, 0.238876, 0.4634694, 1.037545", \
                        "0.1260054, 0.1323497, 0.1469573, 0.1820687, 0.2704411, 0.495081, 1.069178", \
                        "0.1614195, 0.1690268, 0.185014, 0.2206115, 0.3087729, 0.53369, 1.107797", \
                        "0.1907869, 0.2007739, 0.2208771, 0.2595882, 0.3479802, 0.572554, 1.146825");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02569273, 0.03048916, 0.04150295, 0.06678084, 0.1284055, 0.2909413, 0.7202206", \
                        "0.02569306, 0.0304917, 0.04150259, 0.06677488, 0.1283997, 0.2909403, 0.7202256", \
                        "0.02569848, 0.03049748, 0.04150939, 0.06676976, 0.1283928, 0.2909385, 0.7202229", \
                        "0.02581037, 0.03060512, 0.04159163, 0.06679883, 0.1283857, 0.2909365, 0.720228", \
                        "0.02913084, 0.03402785, 0.04507847, 0.06995529, 0.1302203, 0.2913659, 0.7202494", \
                        "0.03565449, 0.04096211, 0.05256389, 0.07766379, 0.137175, 0.2957245, 0.7212602", \
                        "0.04639216, 0.05256659, 0.06554431, 0.09154546, 0.1493328, 0.3020864, 0.7242424");
                }
                related_pin : "B_F";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02452773, 0.03207416, 0.05175216, 0.1030614, 0.2354774, 0.5747448, 1.442646", \
                        "0.02451069, 0.03206198, 0.05174484, 0.1030587, 0.2354751, 0.5747429, 1.442655", \
                        "0.0244529, 0.03202253, 0.05172081, 0.1030452, 0.2354728, 0.5747403, 1.442651", \
                        "0.02558694, 0.03288678, 0.05217122, 0.1031204, 0.2354696, 0.5747437, 1.44265", \
                        "0.02903504, 0.0356484, 0.05386609, 0.1039761, 0.2358682, 0.5747706, 1.442661", \
                        "0.0367767, 0.04283919, 0.05897487, 0.1059162, 0.2363261, 0.57535, 1.442795", \
                        "0.04981956, 0.05671504, 0.07199948, 0.1136085, 0.2382811, 0.5759385, 1.443468");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
