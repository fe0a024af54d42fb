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
            capacitance : 0.00254585;
            direction : "input";
            fall_capacitance : 0.002424028;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00254585;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "-0.001736068, -0.002918863, -0.006054391, -0.01424237, -0.03532174, -0.08931079, -0.2274337", \
                        "-0.001969219, -0.003124766, -0.006202066, -0.01432353, -0.03535928, -0.08932731, -0.2274413", \
                        "-0.002204925, -0.003368573, -0.006420901, -0.01447006, -0.03543405, -0.08936041, -0.2274553", \
                        "-0.002291077, -0.003509732, -0.006621563, -0.01466658, -0.03556038, -0.0894221, -0.2274819", \
                        "-0.001886923, -0.003229598, -0.006527114, -0.01474394, -0.03568696, -0.08950631, -0.2275222", \
                        "-7.02024e-05, -0.001637837, -0.005365472, -0.01412902, -0.03548316, -0.08947688, -0.2275246", \
                        "0.005207682, 0.003355392, -0.00101616, -0.01099048, -0.03374827, -0.08866294, -0.2271671");
                }
                related_pin : "A";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.008788298, 0.0101692, 0.01355896, 0.02195425, 0.04315071, 0.09719476, 0.2353463", \
                        "0.008573216, 0.009936176, 0.01334314, 0.02180863, 0.04307709, 0.09716416, 0.2353337", \
                        "0.008490218, 0.009799592, 0.01314208, 0.02160433, 0.04294281, 0.09709756, 0.2353049", \
                        "0.00866921, 0.009920174, 0.01315162, 0.02148139, 0.04278027, 0.09698956, 0.2352527", \
                        "0.00940433, 0.01058745, 0.01368388, 0.02178523, 0.04282779, 0.09691756, 0.2351879", \
                        "0.01149588, 0.01256797, 0.0154612, 0.02322577, 0.04376901, 0.09733516, 0.2353067", \
                        "0.01693287, 0.01781125, 0.02033308, 0.02752201, 0.04723473, 0.09967156, 0.2365127");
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
                        "0.0173945, 0.02058002, 0.02841617, 0.0479719, 0.09757348, 0.224207, 0.5479972", \
                        "0.02189372, 0.0251151, 0.03305047, 0.05273408, 0.1024242, 0.2291014, 0.5529101", \
                        "0.02995131, 0.0346271, 0.04412638, 0.06391218, 0.113706, 0.2404529, 0.5642949", \
                        "0.03964127, 0.04695356, 0.0618761, 0.08913337, 0.1399792, 0.2667309, 0.5905941", \
                        "0.04982005, 0.0609356, 0.083894, 0.1263634, 0.1982374, 0.3277492, 0.6513949", \
                        "0.05632005, 0.07296867, 0.107516, 0.1722599, 0.2836225, 0.4643701, 0.7923995", \
                        "0.04729056, 0.071775, 0.1230754, 0.2201234, 0.3894398, 0.6688914, 1.113619");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02495477, 0.03072767, 0.04489911, 0.07998235, 0.1685069, 0.3941604, 0.9709529", \
                        "0.02937054, 0.03503211, 0.04920847, 0.08450768, 0.173281, 0.3990863, 0.9759495", \
                        "0.04049186, 0.04657147, 0.06036841, 0.09553338, 0.184504, 0.4105403, 0.9875371", \
                        "0.05669403, 0.06627919, 0.08575549, 0.122447, 0.2110433, 0.4371729, 1.014338", \
                        "0.07864001, 0.09312529, 0.123172, 0.1784482, 0.2741617, 0.4994321, 1.07643", \
                        "0.1106878, 0.1309487, 0.1745045, 0.2586208, 0.4034258, 0.6458544, 1.220906", \
                        "0.1625066, 0.1899968, 0.2497831, 0.3694541, 0.588496, 0.9515088, 1.559027");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01106122, 0.01499029, 0.02507195, 0.05089008, 0.1169497, 0.2859235, 0.7181176", \
                        "0.01174242, 0.01525225, 0.0250758, 0.05089066, 0.11695, 0.2859244, 0.7181167", \
                        "0.01793927, 0.02111746, 0.02847191, 0.05136424, 0.116951, 0.285923, 0.7181226", \
                        "0.02951943, 0.03415293, 0.04376221, 0.06272535, 0.1189322, 0.2859243, 0.7181251", \
                        "0.04994456, 0.05687365, 0.0712229, 0.0981098, 0.1470928, 0.2902997, 0.7181282", \
                        "0.08808505, 0.0982159, 0.1192663, 0.1591974, 0.2293251, 0.353656, 0.7254015", \
                        "0.1629055, 0.1775581, 0.2084208, 0.2668108, 0.3705418, 0.5464656, 0.8613451");
                }
                related_pin : "A";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02210667, 0.03008275, 0.0504731, 0.1025929, 0.2358576, 0.5766946, 1.448458", \
                        "0.02214618, 0.03008609, 0.05047368, 0.1025934, 0.2358589, 0.5766928, 1.448455", \
                        "0.02785781, 0.03386047, 0.05150854, 0.1025948, 0.2358605, 0.5766947, 1.448453", \
                        "0.04403817, 0.05121812, 0.06573738, 0.1076365, 0.2358624, 0.5766995, 1.448459", \
                        "0.06910429, 0.08015293, 0.1024479, 0.1435751, 0.2488603, 0.5767, 1.448458", \
                        "0.1097711, 0.1260633, 0.1606031, 0.2240736, 0.3315744, 0.6038863, 1.448475", \
                        "0.1860487, 0.2072372, 0.2549005, 0.3509966, 0.5173456, 0.7881917, 1.499351");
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
            value : 0.6366152;
            when : "!A_T&!A_F&!B_T&B_F";
        }
        leakage_power () {
            value : 0.8746622;
            when : "!A_T&!A_F&B_T&!B_F";
        }
        leakage_power () {
            value : 0.8711515;
            when : "!A_T&A_F&!B_T&!B_F";
        }
        leakage_power () {
            value : 0.4499022;
            when : "!A_T&A_F&!B_T&B_F";
        }
        leakage_power () {
            value : 0.871241;
            when : "!A_T&A_F&B_T&!B_F";
        }
        leakage_power () {
            value : 0.8796662;
            when : "A_T&!A_F&!B_T&!B_F";
        }
        leakage_power () {
            value : 0.6417056;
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
            capacitance : 0.002705761;
            direction : "input";
            fall_capacitance : 0.002651967;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002705761;
        }
        pin ("A_F") {
            capacitance : 0.002746828;
            direction : "input";
            fall_capacitance : 0.002428278;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002746828;
        }
        pin ("B_T") {
            capacitance : 0.002718183;
            direction : "input";
            fall_capacitance : 0.002579339;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002718183;
        }
        pin ("B_F") {
            capacitance : 0.002757217;
            direction : "input";
            fall_capacitance : 0.002607494;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002757217;
        }
        pin ("X_T") {
            direction : "output";
            function : "(A_T&B_T)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01406685, 0.01291044, 0.009835897, 0.001714513, -0.01932718, -0.07330094, -0.2114181", \
                        "0.01386469, 0.01270686, 0.009634567, 0.001519069, -0.01951913, -0.07349213, -0.2116092", \
                        "0.0136074, 0.01244005, 0.009367393, 0.001273477, -0.0197401, -0.07369966, -0.2118111", \
                        "0.01348874, 0.01230386, 0.009221863, 0.001156657, -0.01980602, -0.07373049, -0.2118254", \
                        "0.01395404, 0.01274167, 0.009626611, 0.001555519, -0.01936975, -0.0732518, -0.2113226", \
                        "0.01573903, 0.01448391, 0.01131037, 0.003192619, -0.01773118, -0.07157742, -0.2096177", \
                        "0.02068801, 0.01934231, 0.0160388, 0.007780675, -0.01323683, -0.06709018, -0.2051029");
                }
                related_pin : "A_T";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.006860131, 0.008175553, 0.01149697, 0.01984355, 0.04099249, 0.09499891, 0.2331271", \
                        "0.006693991, 0.008008873, 0.0113311, 0.01968623, 0.04084453, 0.09485131, 0.2329777", \
                        "0.006465877, 0.007773775, 0.01108622, 0.01944719, 0.04062943, 0.09464971, 0.2327797", \
                        "0.006298225, 0.007587799, 0.01087678, 0.01923119, 0.04044151, 0.09449491, 0.2326375", \
                        "0.006510607, 0.007776871, 0.01102819, 0.01934783, 0.04055383, 0.09462811, 0.2327869", \
                        "0.007843903, 0.009083527, 0.01228544, 0.02053925, 0.04169647, 0.09575491, 0.2339137", \
                        "0.01240705, 0.01361319, 0.0167498, 0.02489921, 0.04594645, 0.09992911, 0.2380393");
                }
            }
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01635037, 0.01513602, 0.01196703, 0.003745639, -0.01736411, -0.07137245, -0.2095047", \
                        "0.0162066, 0.01499463, 0.01183228, 0.003618337, -0.01748916, -0.07149815, -0.2096312", \
                        "0.0160392, 0.01482562, 0.01166968, 0.00347286, -0.01762253, -0.07162814, -0.2097608", \
                        "0.0159796, 0.01476031, 0.01160864, 0.003440293, -0.0176225, -0.07161258, -0.2097405", \
                        "0.01644381, 0.01520846, 0.0120402, 0.003874701, -0.01716512, -0.07113987, -0.2092644", \
                        "0.01822025, 0.01695285, 0.01374259, 0.005542958, -0.01551036, -0.06949296, -0.2076302", \
                        "0.02313442, 0.02179646, 0.01848972, 0.01018983, -0.01094107, -0.06498666, -0.2031866");
                }
                related_pin : "B_T";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007071631, 0.008383867, 0.01168825, 0.01997387, 0.04102255, 0.09494491, 0.2330281", \
                        "0.006932653, 0.008243953, 0.01154845, 0.01984373, 0.04090429, 0.09482791, 0.2329093", \
                        "0.006712297, 0.008016829, 0.01131502, 0.01962701, 0.04072213, 0.09466231, 0.2327455", \
                        "0.006484129, 0.007779625, 0.0110731, 0.01941065, 0.04056103, 0.09453991, 0.2326303", \
                        "0.006471871, 0.007748269, 0.0110157, 0.01934657, 0.04053349, 0.09455431, 0.2326609", \
                        "0.007286155, 0.008525905, 0.0117294, 0.01999061, 0.04115449, 0.09519691, 0.2333197", \
                        "0.0110926, 0.01227025, 0.01533158, 0.02331881, 0.04416643, 0.09806431, 0.2361439");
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
                        "0.06301126, 0.06770529, 0.07791648, 0.09988034, 0.1505622, 0.2772076, 0.6006623", \
                        "0.06738997, 0.07208163, 0.08229994, 0.1042778, 0.1549673, 0.2816145, 0.6050695", \
                        "0.07844594, 0.08312329, 0.09335411, 0.1153891, 0.1661317, 0.2928066, 0.6162733", \
                        "0.1029332, 0.1078575, 0.1184174, 0.140778, 0.1917115, 0.3184568, 0.6419544", \
                        "0.1392392, 0.1449862, 0.1570007, 0.1812935, 0.233911, 0.3610077, 0.6844672", \
                        "0.1879091, 0.1952132, 0.2100642, 0.2378392, 0.2929577, 0.4212458, 0.7454698", \
                        "0.2556662, 0.26495, 0.2840262, 0.3187119, 0.3801411, 0.5102662, 0.8345893");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.06807177, 0.07463033, 0.08976022, 0.1252229, 0.2132344, 0.4376487, 1.011571", \
                        "0.0720442, 0.0786009, 0.09373466, 0.1292308, 0.2172798, 0.4417005, 1.015619", \
                        "0.08197903, 0.08850875, 0.1036068, 0.1391228, 0.2272609, 0.4517376, 1.025667", \
                        "0.1027989, 0.1095055, 0.1247618, 0.1603527, 0.2485869, 0.4731763, 1.047158", \
                        "0.1316181, 0.1387086, 0.1545465, 0.1907873, 0.2797446, 0.504368, 1.078384", \
                        "0.1670099, 0.1755591, 0.1932165, 0.230489, 0.319342, 0.5450027, 1.119034", \
                        "0.2033115, 0.2147639, 0.2378304, 0.2805992, 0.3717066, 0.5977952, 1.172875");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01747941, 0.02151306, 0.03129599, 0.0555992, 0.1192126, 0.2868319, 0.7184338", \
                        "0.01749412, 0.02152694, 0.03130413, 0.05560207, 0.1192151, 0.2868295, 0.718431", \
                        "0.01757545, 0.02160846, 0.03136942, 0.05562777, 0.1192168, 0.286831, 0.7184329", \
                        "0.01918178, 0.02308274, 0.03249241, 0.05619389, 0.1193693, 0.286844, 0.7184348", \
                        "0.02411186, 0.02803552, 0.03734761, 0.06043791, 0.1219978, 0.2874054, 0.7184365", \
                        "0.03268393, 0.03723402, 0.04666899, 0.06842186, 0.1266684, 0.2900668, 0.7195352", \
                        "0.04520234, 0.05087077, 0.06239707, 0.08464569, 0.1379273, 0.2934198, 0.7214415");
                }
                related_pin : "A_T";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02747856, 0.03488389, 0.05388908, 0.1039333, 0.2355131, 0.5746801, 1.442506", \
                        "0.02748107, 0.03488655, 0.05388918, 0.1039321, 0.2355125, 0.5746794, 1.4425", \
                        "0.02750395, 0.03491797, 0.05391477, 0.1039378, 0.2355136, 0.5746841, 1.442501", \
                        "0.02888969, 0.03614907, 0.05477726, 0.1042259, 0.2355426, 0.5746838, 1.442498", \
                        "0.03254114, 0.03935449, 0.05729892, 0.1062318, 0.2365803, 0.5747179, 1.442503", \
                        "0.04142892, 0.04785627, 0.06399871, 0.1093136, 0.2378263, 0.5761916, 1.442729", \
                        "0.0568927, 0.06502953, 0.0817403, 0.1224172, 0.2434427, 0.5784711, 1.444468");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.07051079, 0.07520088, 0.08543383, 0.1074968, 0.1583204, 0.2850888, 0.6086646", \
                        "0.07506804, 0.0797665, 0.0900196, 0.1121029, 0.1629335, 0.2897018, 0.6132764", \
                        "0.08635848, 0.09105493, 0.1013291, 0.1234581, 0.1743193, 0.3010978, 0.6246746", \
                        "0.1127833, 0.1175594, 0.127967, 0.1502612, 0.2012318, 0.3280487, 0.6516364", \
                        "0.1554463, 0.160989, 0.1726603, 0.1965463, 0.2488377, 0.3758399, 0.6993935", \
                        "0.2138143, 0.2208484, 0.2350646, 0.2620407, 0.3165294, 0.4445673, 0.7686553", \
                        "0.2957537, 0.3046263, 0.3227386, 0.355735, 0.4154541, 0.5448958, 0.8690023");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.07310836, 0.0796574, 0.09472935, 0.1299697, 0.2175969, 0.4416857, 1.015429", \
                        "0.07720869, 0.0837539, 0.09882584, 0.1341027, 0.2217766, 0.4458737, 1.019609", \
                        "0.08575204, 0.09227245, 0.1073228, 0.1426606, 0.2304643, 0.4546261, 1.028369", \
                        "0.1035294, 0.1101949, 0.12541, 0.1609221, 0.2489348, 0.4732374, 1.047015", \
                        "0.1314366, 0.1385861, 0.1545358, 0.1907388, 0.2792345, 0.5036736, 1.077499", \
                        "0.1659434, 0.1744318, 0.1922562, 0.2299166, 0.3187141, 0.5436243, 1.117498", \
                        "0.1993041, 0.2105093, 0.2331895, 0.2760098, 0.3670119, 0.5921851, 1.16636");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01830633, 0.02237776, 0.03217358, 0.05637241, 0.1197486, 0.2871645, 0.7186798", \
                        "0.01830741, 0.02237493, 0.03216676, 0.05636445, 0.1197441, 0.2871646, 0.7186758", \
                        "0.01833979, 0.0224035, 0.0321839, 0.05636575, 0.1197415, 0.2871629, 0.7186802", \
                        "0.01909675, 0.0230382, 0.03261153, 0.05657661, 0.1198009, 0.28717, 0.7186795", \
                        "0.02353111, 0.02743926, 0.03678121, 0.06006192, 0.1217984, 0.2875541, 0.7187113", \
                        "0.03192323, 0.03609661, 0.04532465, 0.06718114, 0.1260536, 0.2899129, 0.7196618", \
                        "0.04363419, 0.04908385, 0.0594896, 0.08133137, 0.135639, 0.292877, 0.7214517");
                }
                related_pin : "B_T";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02749183, 0.03490268, 0.05391625, 0.1039617, 0.235521, 0.5746794, 1.442499", \
                        "0.02749444, 0.03490567, 0.0539179, 0.1039588, 0.235519, 0.5746825, 1.442506", \
                        "0.02752676, 0.03494194, 0.05394471, 0.1039658, 0.2355189, 0.5746787, 1.442501", \
                        "0.02855072, 0.0358314, 0.05453753, 0.1041573, 0.2355386, 0.5746836, 1.442498", \
                        "0.03182062, 0.03890687, 0.05703471, 0.1056979, 0.2360765, 0.574702, 1.442504", \
                        "0.03976032, 0.04666287, 0.06351465, 0.1092546, 0.237179, 0.5753214, 1.4426", \
                        "0.05400117, 0.06227205, 0.07947015, 0.12136, 0.2423092, 0.5767552, 1.443374");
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
                        "0.01396166, 0.0127619, 0.009649435, 0.001519015, -0.01952162, -0.07349636, -0.2116148", \
                        "0.01377266, 0.01257112, 0.009457627, 0.001330105, -0.0197061, -0.07367831, -0.2117957", \
                        "0.01362837, 0.01242115, 0.009298957, 0.001170571, -0.01985842, -0.0738253, -0.2119403", \
                        "0.01364363, 0.01242257, 0.009283297, 0.001155955, -0.01985136, -0.07380028, -0.2119068", \
                        "0.01415703, 0.01290918, 0.009735079, 0.001587361, -0.01941184, -0.07334621, -0.2114455", \
                        "0.0158378, 0.01454318, 0.01130945, 0.003108271, -0.01791951, -0.07186785, -0.2099786", \
                        "0.02028301, 0.01890869, 0.0155663, 0.007268755, -0.01382615, -0.0678307, -0.2059997");
                }
                related_pin : "A_F";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.007018865, 0.008403857, 0.01183282, 0.02027943, 0.04149137, 0.09553109, 0.2336754", \
                        "0.006924563, 0.008299925, 0.01171805, 0.02017323, 0.04139975, 0.09544289, 0.2335872", \
                        "0.006687953, 0.008037323, 0.01142687, 0.01989423, 0.04117115, 0.09524849, 0.2334036", \
                        "0.006445205, 0.007765451, 0.01111604, 0.01956825, 0.04088675, 0.09501629, 0.2331984", \
                        "0.006543539, 0.007830899, 0.01112805, 0.01952955, 0.04084643, 0.09502169, 0.2332434", \
                        "0.007749071, 0.008987795, 0.01219448, 0.02048301, 0.04173149, 0.09591269, 0.2341722", \
                        "0.01197162, 0.01314903, 0.0162162, 0.02422107, 0.04509227, 0.09908249, 0.2373168");
                }
            }
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01596436, 0.01475381, 0.01160808, 0.003401947, -0.01773376, -0.07177696, -0.2099307", \
                        "0.01582479, 0.01461191, 0.01146521, 0.003263437, -0.01786682, -0.07190768, -0.2100608", \
                        "0.01568495, 0.01446865, 0.01131846, 0.003121957, -0.01799885, -0.07203587, -0.2101883", \
                        "0.0155308, 0.01430734, 0.01115485, 0.002980693, -0.01810631, -0.07212555, -0.2102726", \
                        "0.01550767, 0.01426846, 0.01110283, 0.002945845, -0.0180965, -0.07208613, -0.2102243", \
                        "0.01629328, 0.0150187, 0.01180851, 0.003623869, -0.01740566, -0.07137387, -0.2095082", \
                        "0.01936721, 0.01802367, 0.01471927, 0.006448357, -0.01463232, -0.06862482, -0.2067862");
                }
                related_pin : "B_F";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.008561047, 0.009876668, 0.01318197, 0.02148223, 0.04258401, 0.09656399, 0.2346814", \
                        "0.008446523, 0.009760074, 0.01306423, 0.02137402, 0.04248372, 0.09646136, 0.2345751", \
                        "0.008288369, 0.009590184, 0.01288219, 0.02120278, 0.04233894, 0.0963263, 0.2344401", \
                        "0.00812809, 0.009416261, 0.01269485, 0.02101977, 0.04218671, 0.09620017, 0.2343175", \
                        "0.00823, 0.00949731, 0.01274619, 0.02104878, 0.04221861, 0.09625204, 0.2343784", \
                        "0.009193719, 0.01043084, 0.01362716, 0.02186838, 0.04299843, 0.09701982, 0.2351444", \
                        "0.01249108, 0.01367291, 0.01675769, 0.02481333, 0.04575529, 0.09967087, 0.2377397");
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
                        "0.09791793, 0.1042173, 0.1175695, 0.1444525, 0.2003191, 0.3291337, 0.6527569", \
                        "0.1007007, 0.1069857, 0.1203264, 0.1472139, 0.2030911, 0.3319126, 0.6555397", \
                        "0.1097482, 0.1160045, 0.1293061, 0.1561827, 0.2120734, 0.3409064, 0.6645389", \
                        "0.1339714, 0.1401699, 0.1534109, 0.1802884, 0.2362307, 0.3651042, 0.6887569", \
                        "0.179291, 0.1860067, 0.2001618, 0.2285269, 0.2860052, 0.4152529, 0.7388756", \
                        "0.2438736, 0.2519328, 0.268418, 0.2993546, 0.3593746, 0.491621, 0.8165831", \
                        "0.3420014, 0.3518272, 0.3720687, 0.4093283, 0.4749822, 0.6091914, 0.9351432");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.0517522, 0.05781966, 0.0723441, 0.1075855, 0.1958011, 0.4204011, 0.9944856", \
                        "0.05655514, 0.06259215, 0.07708038, 0.1123506, 0.200618, 0.4252324, 0.9993143", \
                        "0.06750158, 0.07344624, 0.0878269, 0.1231281, 0.2115717, 0.436307, 1.010434", \
                        "0.08656106, 0.09260222, 0.1070932, 0.1423576, 0.230914, 0.4558281, 1.030048", \
                        "0.1110595, 0.117546, 0.1323442, 0.1677168, 0.2565758, 0.4815941, 1.055934", \
                        "0.1372476, 0.1452781, 0.1619068, 0.1979746, 0.2865357, 0.5119889, 1.086479", \
                        "0.1508005, 0.1616582, 0.1836148, 0.224532, 0.3142276, 0.5398335, 1.114709");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02564592, 0.03042159, 0.04139231, 0.06661767, 0.1282682, 0.2908973, 0.7202163", \
                        "0.02563822, 0.03041625, 0.0413859, 0.06661061, 0.1282621, 0.2908978, 0.7202182", \
                        "0.02562866, 0.03041625, 0.04139185, 0.06661383, 0.1282602, 0.2908961, 0.7202183", \
                        "0.02563412, 0.03044711, 0.04144232, 0.0666398, 0.1282623, 0.2908975, 0.7202267", \
                        "0.02981596, 0.0344782, 0.04530702, 0.07040212, 0.130757, 0.2914963, 0.7202518", \
                        "0.03855967, 0.04346578, 0.05392112, 0.0773817, 0.1365527, 0.2969302, 0.7221409", \
                        "0.05091071, 0.05682404, 0.06897642, 0.09276246, 0.1474319, 0.3008134, 0.7264403");
                }
                related_pin : "A_F";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02369639, 0.03129458, 0.05112251, 0.102672, 0.235261, 0.5745991, 1.442544", \
                        "0.02370008, 0.03130054, 0.05112675, 0.102673, 0.2352607, 0.5745977, 1.44254", \
                        "0.02378277, 0.03136756, 0.05116006, 0.1026786, 0.2352619, 0.5745993, 1.442538", \
                        "0.02534665, 0.0327055, 0.05193857, 0.1029147, 0.2352686, 0.5746038, 1.442537", \
                        "0.02947052, 0.03598144, 0.05395332, 0.1038625, 0.2357827, 0.5746216, 1.442545", \
                        "0.03849366, 0.04457142, 0.06040651, 0.1064736, 0.2364045, 0.5753294, 1.442685", \
                        "0.05384686, 0.0612257, 0.07732436, 0.1177055, 0.2402937, 0.5766781, 1.443497");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.1109325, 0.117201, 0.1304628, 0.157165, 0.212833, 0.3414955, 0.6650265", \
                        "0.1151887, 0.1214425, 0.1346959, 0.1614101, 0.2170932, 0.3457631, 0.6692973", \
                        "0.1248061, 0.131041, 0.1442729, 0.1709934, 0.2266954, 0.355373, 0.6789088", \
                        "0.1456795, 0.151902, 0.1651464, 0.1919457, 0.2477356, 0.3764559, 0.7000062", \
                        "0.1841991, 0.1909866, 0.2052803, 0.2336109, 0.2906702, 0.4197359, 0.7432852", \
                        "0.2448495, 0.2526935, 0.2690565, 0.3006054, 0.3615422, 0.4934769, 0.8176896", \
                        "0.343597, 0.3530337, 0.3727451, 0.4099371, 0.4773773, 0.6134579, 0.9387521");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.05707145, 0.0630439, 0.07733192, 0.1122141, 0.2001383, 0.4246128, 0.9986895", \
                        "0.06181385, 0.06777776, 0.08206084, 0.1169788, 0.2049346, 0.4294036, 1.003467", \
                        "0.07318782, 0.07909513, 0.093319, 0.128266, 0.2163184, 0.4408253, 1.014885", \
                        "0.09551634, 0.1014849, 0.1157989, 0.1507341, 0.238876, 0.4634695, 1.037545", \
                        "0.1260038, 0.1323491, 0.1469572, 0.1820674, 0.2704397, 0.4950795, 1.069176", \
                        "0.1614354, 0.1690195, 0.1850152, 0.2206107, 0.3087792, 0.533693, 1.107799", \
                        "0.1908058, 0.2007859, 0.2208862, 0.2595994, 0.3479891, 0.5725661, 1.146833");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02569229, 0.03048811, 0.04150219, 0.06678014, 0.128407, 0.2909424, 0.7202196", \
                        "0.02569304, 0.03049022, 0.04150261, 0.0667733, 0.1283992, 0.2909411, 0.7202243", \
                        "0.02569845, 0.0304975, 0.04151018, 0.06676981, 0.1283922, 0.2909372, 0.7202226", \
                        "0.02581036, 0.03060511, 0.04159159, 0.06679881, 0.1283857, 0.2909364, 0.7202273", \
                        "0.02912319, 0.03402426, 0.04508497, 0.06995103, 0.1302207, 0.2913659, 0.7202531", \
                        "0.03568284, 0.04096524, 0.05255824, 0.07767962, 0.1371742, 0.2957245, 0.7212602", \
                        "0.04637815, 0.05263958, 0.06551375, 0.09158994, 0.14935, 0.3020363, 0.7242411");
                }
                related_pin : "B_F";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02452657, 0.03207358, 0.05175189, 0.1030613, 0.2354765, 0.5747426, 1.442647", \
                        "0.02451111, 0.03206185, 0.05174508, 0.1030595, 0.2354752, 0.5747402, 1.44265", \
                        "0.02445273, 0.03202245, 0.05172077, 0.1030465, 0.2354725, 0.5747406, 1.442656", \
                        "0.02558624, 0.03288658, 0.05217123, 0.1031205, 0.2354703, 0.5747463, 1.442651", \
                        "0.02903247, 0.03566536, 0.05386689, 0.1039768, 0.2358682, 0.5747706, 1.442663", \
                        "0.03677416, 0.04288979, 0.05897509, 0.1059143, 0.2363296, 0.5753511, 1.442786", \
                        "0.04985197, 0.05667708, 0.07200641, 0.1136333, 0.2382952, 0.575944, 1.443467");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
