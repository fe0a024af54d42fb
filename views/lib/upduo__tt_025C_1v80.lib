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
        cell_leakage_power : 0.4322183;
        leakage_power () {
            value : 0.003411221;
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
            capacitance : 0.002545922;
            direction : "input";
            fall_capacitance : 0.002424067;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002545922;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "-0.001736108, -0.002918906, -0.006054445, -0.01424248, -0.03532183, -0.08931084, -0.2274337", \
                        "-0.001969206, -0.003124768, -0.006202104, -0.01432361, -0.03535933, -0.08932733, -0.2274413", \
                        "-0.002204954, -0.003368596, -0.006420912, -0.01447007, -0.03543406, -0.08936039, -0.2274553", \
                        "-0.002291152, -0.003509804, -0.006621632, -0.01466661, -0.03556039, -0.08942209, -0.2274819", \
                        "-0.001887041, -0.003229708, -0.006527206, -0.01474399, -0.03568697, -0.08950631, -0.2275222", \
                        "-7.02564e-05, -0.001637891, -0.005365587, -0.01412912, -0.03548323, -0.08947692, -0.2275246", \
                        "0.005207682, 0.003355356, -0.001016214, -0.01099055, -0.03374833, -0.08866297, -0.2271671");
                }
                related_pin : "A";
                rise_power ("upduo_pwr_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.008788226, 0.0101692, 0.01355896, 0.02195425, 0.04315089, 0.09719476, 0.2353463", \
                        "0.008573288, 0.009936266, 0.01334332, 0.02180899, 0.04307745, 0.09716416, 0.2353337", \
                        "0.008490074, 0.009799484, 0.0131419, 0.02160433, 0.04294299, 0.09709756, 0.2353067", \
                        "0.008668976, 0.009919976, 0.01315162, 0.02148139, 0.04278045, 0.09698956, 0.2352527", \
                        "0.009404186, 0.0105874, 0.01368388, 0.02178523, 0.04282779, 0.09691756, 0.2351897", \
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
                        "0.01739449, 0.02058, 0.02841614, 0.04797189, 0.09757344, 0.224207, 0.5479971", \
                        "0.02189369, 0.02511509, 0.03305047, 0.05273408, 0.1024241, 0.2291013, 0.5529103", \
                        "0.02995119, 0.03462679, 0.04412643, 0.06391228, 0.1137061, 0.2404529, 0.564295", \
                        "0.03964138, 0.04695351, 0.0618762, 0.08913347, 0.1399795, 0.2667312, 0.5905945", \
                        "0.04981988, 0.06093587, 0.08389385, 0.1263649, 0.1982386, 0.3277503, 0.651396", \
                        "0.056316, 0.07296755, 0.1075147, 0.1722587, 0.2836263, 0.464371, 0.7924013", \
                        "0.04729051, 0.07177467, 0.1230769, 0.2201216, 0.3894454, 0.6688863, 1.113615");
                }
                cell_rise ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02495477, 0.03072754, 0.04489903, 0.07998234, 0.1685069, 0.3941604, 0.9709527", \
                        "0.02937069, 0.0350322, 0.04920864, 0.084508, 0.1732814, 0.3990866, 0.9759502", \
                        "0.04049085, 0.04657072, 0.06036776, 0.09553293, 0.1845037, 0.4105402, 0.9875374", \
                        "0.05669182, 0.06627749, 0.08575442, 0.1224464, 0.2110429, 0.4371728, 1.014338", \
                        "0.0786386, 0.09312382, 0.1231715, 0.1784479, 0.2741616, 0.4994323, 1.076429", \
                        "0.1106867, 0.1309473, 0.1745054, 0.2586225, 0.4034255, 0.6458535, 1.220905", \
                        "0.1625067, 0.190003, 0.2497813, 0.3694524, 0.5884979, 0.9515073, 1.559024");
                }
                fall_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.01106133, 0.01499049, 0.0250724, 0.05089083, 0.1169499, 0.2859226, 0.7181169", \
                        "0.01174259, 0.0152525, 0.02507618, 0.05089102, 0.1169502, 0.2859248, 0.7181172", \
                        "0.01793979, 0.02111752, 0.0284717, 0.05136483, 0.1169505, 0.2859223, 0.7181193", \
                        "0.02951971, 0.03415298, 0.04376169, 0.06272534, 0.1189323, 0.2859242, 0.7181242", \
                        "0.04994363, 0.05687349, 0.07122756, 0.09810911, 0.1470934, 0.2902998, 0.7181244", \
                        "0.08807873, 0.09821831, 0.1192613, 0.1591983, 0.2293244, 0.3536568, 0.7254013", \
                        "0.1628767, 0.1775552, 0.208409, 0.266798, 0.3705428, 0.5464656, 0.8613494");
                }
                related_pin : "A";
                rise_transition ("upduo_del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0012789, 0.0032711, 0.0083666, 0.0213997, 0.0547354, 0.14");
                    values ( \
                        "0.02210661, 0.03008334, 0.05047384, 0.1025935, 0.2358579, 0.5766954, 1.448453", \
                        "0.02214645, 0.03008622, 0.05047406, 0.1025936, 0.2358594, 0.5766934, 1.448453", \
                        "0.02785885, 0.03386121, 0.0515089, 0.1025949, 0.2358601, 0.5766991, 1.448453", \
                        "0.04403807, 0.05122249, 0.06573851, 0.1076367, 0.2358625, 0.5766959, 1.448453", \
                        "0.0691017, 0.08015725, 0.1024517, 0.143576, 0.248862, 0.5767, 1.448466", \
                        "0.1097881, 0.1260676, 0.1606053, 0.2240607, 0.3315767, 0.6038901, 1.448475", \
                        "0.1860225, 0.2072467, 0.2548983, 0.3509978, 0.5173422, 0.7881861, 1.49935");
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
