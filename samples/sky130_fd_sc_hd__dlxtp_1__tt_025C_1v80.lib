library ("bulty_sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80") {
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }

    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("bulty_vio_8_7") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("bulty_vio_10_10") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("bulty_constraint_8") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    switching_power_split_model : "true";
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144000000;
        cell_leakage_power : 0.0091837680;
        leakage_power () {
            value : 0.0099773406;
            when : "!D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.0059194584;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0099416646;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.0125089164;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.0083725254;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0083827026;
            when : "D&GATE&Q";
        }
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0013313833;
            rise_capacitance : 0.0013411778;
            fall_capacitance : 0.0013215889;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("bulty_vio_8_7") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    values("0.1423, 0.1593, 0.1747, 0.1830, 0.1888, 0.1891, 0.1743", \
                        "0.1198, 0.1367, 0.1519, 0.1601, 0.1656, 0.1659, 0.1516", \
                        "0.1080, 0.1248, 0.1400, 0.1479, 0.1536, 0.1538, 0.1396", \
                        "0.0948, 0.1113, 0.1264, 0.1338, 0.1399, 0.1399, 0.1260", \
                        "0.0822, 0.0974, 0.1129, 0.1203, 0.1258, 0.1256, 0.1113", \
                        "0.0696, 0.0848, 0.0986, 0.1062, 0.1107, 0.1101, 0.0952", \
                        "0.0544, 0.0681, 0.0815, 0.0878, 0.0923, 0.0907, 0.0748", \
                        "0.0343, 0.0468, 0.0578, 0.0634, 0.0667, 0.0642, 0.0476");
                }
                fall_constraint ("bulty_vio_10_10") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.0363, 0.0625, 0.0813, 0.1059, 0.1395, 0.1843, 0.2154, 0.2530, 0.2980, 0.3520", \
                        "0.0108, 0.0375, 0.0550, 0.0797, 0.1129, 0.1571, 0.1884, 0.2262, 0.2711, 0.3250", \
                        "-0.0088, 0.0178, 0.0360, 0.0603, 0.0933, 0.1373, 0.1690, 0.2060, 0.2501, 0.3047", \
                        "-0.0368, -0.0102, 0.0076, 0.0327, 0.0654, 0.1089, 0.1399, 0.1771, 0.2218, 0.2754", \
                        "-0.0730, -0.0471, -0.0288, -0.0044, 0.0291, 0.0722, 0.1030, 0.1401, 0.1841, 0.2380", \
                        "-0.1201, -0.0938, -0.0755, -0.0515, -0.0190, 0.0241, 0.0548, 0.0917, 0.1359, 0.1888", \
                        "-0.1527, -0.1260, -0.1078, -0.0839, -0.0516, -0.0088, 0.0224, 0.0582, 0.1017, 0.1549", \
                        "-0.1904, -0.1632, -0.1460, -0.1218, -0.0896, -0.0468, -0.0168, 0.0192, 0.0630, 0.1155", \
                        "-0.2346, -0.2080, -0.1908, -0.1668, -0.1346, -0.0921, -0.0622, -0.0262, 0.0170, 0.0697", \
                        "-0.2876, -0.2617, -0.2436, -0.2201, -0.1884, -0.1465, -0.1166, -0.0808, -0.0381, 0.0146");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("bulty_vio_8_7") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    values("-0.1372, -0.1543, -0.1704, -0.1779, -0.1843, -0.1847, -0.1700", \
                        "-0.1141, -0.1313, -0.1467, -0.1552, -0.1611, -0.1614, -0.1471", \
                        "-0.1014, -0.1184, -0.1345, -0.1420, -0.1481, -0.1485, -0.1340", \
                        "-0.0865, -0.1032, -0.1186, -0.1270, -0.1328, -0.1334, -0.1185", \
                        "-0.0682, -0.0852, -0.1005, -0.1083, -0.1144, -0.1146, -0.0992", \
                        "-0.0461, -0.0636, -0.0788, -0.0862, -0.0924, -0.0919, -0.0756", \
                        "-0.0121, -0.0289, -0.0441, -0.0522, -0.0576, -0.0560, -0.0390", \
                        "0.0455, 0.0286, 0.0129, 0.0058, 0.0000, 0.0011, 0.0183");
                }
                fall_constraint ("bulty_vio_10_10") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0298, -0.0568, -0.0751, -0.1011, -0.1347, -0.1798, -0.2112, -0.2492, -0.2947, -0.3494", \
                        "-0.0043, -0.0306, -0.0496, -0.0748, -0.1084, -0.1533, -0.1847, -0.2225, -0.2677, -0.3219", \
                        "0.0159, -0.0114, -0.0300, -0.0552, -0.0880, -0.1328, -0.1649, -0.2018, -0.2467, -0.3011", \
                        "0.0430, 0.0159, -0.0027, -0.0271, -0.0606, -0.1053, -0.1365, -0.1741, -0.2185, -0.2730", \
                        "0.0789, 0.0518, 0.0332, 0.0087, -0.0247, -0.0687, -0.0995, -0.1366, -0.1815, -0.2349", \
                        "0.1256, 0.0984, 0.0797, 0.0551, 0.0225, -0.0208, -0.0516, -0.0887, -0.1330, -0.1862", \
                        "0.1579, 0.1311, 0.1124, 0.0878, 0.0553, 0.0120, -0.0186, -0.0554, -0.0991, -0.1525", \
                        "0.1953, 0.1688, 0.1502, 0.1257, 0.0932, 0.0500, 0.0196, -0.0169, -0.0600, -0.1133", \
                        "0.2404, 0.2135, 0.1951, 0.1710, 0.1385, 0.0953, 0.0651, 0.0288, -0.0144, -0.0672", \
                        "0.2945, 0.2670, 0.2487, 0.2248, 0.1925, 0.1497, 0.1198, 0.0839, 0.0403, -0.0117");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0013350639;
            rise_capacitance : 0.0013308889;
            fall_capacitance : 0.0013392389;
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("bulty_constraint_8") {
                    index_1("0.0100000000, 0.0403553391, 0.0534186614, 0.0620646698, 0.0662467727, 0.0707106781, 0.5000000000, 1.5000000000");
                    values("0.1153, 0.1136, 0.1124, 0.1121, 0.1119, 0.1179, 0.8333, 2.5000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            max_capacitance : 0.1602270000;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.2111, 0.2185, 0.2354, 0.2774, 0.3849, 0.6640, 1.3928", \
                        "0.2153, 0.2227, 0.2397, 0.2816, 0.3892, 0.6682, 1.3970", \
                        "0.2241, 0.2315, 0.2485, 0.2904, 0.3980, 0.6770, 1.4059", \
                        "0.2365, 0.2439, 0.2608, 0.3028, 0.4103, 0.6894, 1.4181", \
                        "0.2506, 0.2580, 0.2749, 0.3169, 0.4244, 0.7035, 1.4322", \
                        "0.2593, 0.2667, 0.2837, 0.3256, 0.4332, 0.7122, 1.4409", \
                        "0.2435, 0.2509, 0.2678, 0.3098, 0.4173, 0.6964, 1.4250");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0149, 0.0226, 0.0436, 0.1010, 0.2525, 0.6492, 1.6884", \
                        "0.0149, 0.0226, 0.0436, 0.1010, 0.2526, 0.6493, 1.6883", \
                        "0.0149, 0.0226, 0.0436, 0.1010, 0.2525, 0.6496, 1.6884", \
                        "0.0149, 0.0226, 0.0436, 0.1010, 0.2525, 0.6496, 1.6881", \
                        "0.0149, 0.0226, 0.0436, 0.1009, 0.2526, 0.6495, 1.6883", \
                        "0.0149, 0.0226, 0.0436, 0.1010, 0.2525, 0.6494, 1.6880", \
                        "0.0149, 0.0226, 0.0436, 0.1010, 0.2526, 0.6496, 1.6877");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1382, 0.1436, 0.1539, 0.1748, 0.2225, 0.3435, 0.6553", \
                        "0.1435, 0.1489, 0.1592, 0.1801, 0.2278, 0.3489, 0.6611", \
                        "0.1571, 0.1624, 0.1727, 0.1936, 0.2413, 0.3627, 0.6755", \
                        "0.1865, 0.1918, 0.2022, 0.2230, 0.2708, 0.3924, 0.7067", \
                        "0.2361, 0.2414, 0.2517, 0.2726, 0.3203, 0.4420, 0.7585", \
                        "0.3171, 0.3224, 0.3328, 0.3536, 0.4013, 0.5231, 0.8409", \
                        "0.4551, 0.4604, 0.4708, 0.4916, 0.5394, 0.6611, 0.9792");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0104, 0.0141, 0.0229, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0104, 0.0141, 0.0229, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0104, 0.0141, 0.0229, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0104, 0.0141, 0.0229, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0104, 0.0141, 0.0229, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0104, 0.0142, 0.0229, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0105, 0.0142, 0.0230, 0.0448, 0.1036, 0.2625, 0.6806");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1874, 0.1948, 0.2118, 0.2538, 0.3613, 0.6403, 1.3692", \
                        "0.1917, 0.1992, 0.2161, 0.2581, 0.3657, 0.6447, 1.3734", \
                        "0.2011, 0.2085, 0.2255, 0.2675, 0.3750, 0.6540, 1.3826", \
                        "0.2176, 0.2251, 0.2420, 0.2840, 0.3916, 0.6706, 1.3994", \
                        "0.2399, 0.2474, 0.2644, 0.3063, 0.4139, 0.6930, 1.4215", \
                        "0.2640, 0.2715, 0.2884, 0.3304, 0.4379, 0.7170, 1.4456", \
                        "0.2760, 0.2835, 0.3005, 0.3424, 0.4500, 0.7291, 1.4578");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0149, 0.0226, 0.0436, 0.1010, 0.2526, 0.6497, 1.6884", \
                        "0.0149, 0.0226, 0.0436, 0.1009, 0.2525, 0.6496, 1.6877", \
                        "0.0149, 0.0226, 0.0436, 0.1010, 0.2525, 0.6493, 1.6873", \
                        "0.0149, 0.0226, 0.0437, 0.1010, 0.2525, 0.6497, 1.6884", \
                        "0.0149, 0.0226, 0.0436, 0.1010, 0.2524, 0.6496, 1.6878", \
                        "0.0149, 0.0226, 0.0437, 0.1010, 0.2524, 0.6493, 1.6873", \
                        "0.0150, 0.0227, 0.0437, 0.1010, 0.2524, 0.6496, 1.6883");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1470, 0.1524, 0.1628, 0.1836, 0.2313, 0.3529, 0.6686", \
                        "0.1516, 0.1569, 0.1673, 0.1882, 0.2359, 0.3576, 0.6733", \
                        "0.1620, 0.1674, 0.1778, 0.1986, 0.2463, 0.3680, 0.6840", \
                        "0.1788, 0.1842, 0.1946, 0.2154, 0.2631, 0.3848, 0.7014", \
                        "0.1999, 0.2053, 0.2157, 0.2365, 0.2842, 0.4059, 0.7232", \
                        "0.2199, 0.2253, 0.2357, 0.2565, 0.3042, 0.4259, 0.7437", \
                        "0.2184, 0.2238, 0.2342, 0.2550, 0.3028, 0.4245, 0.7424");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0107, 0.0143, 0.0230, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0107, 0.0143, 0.0230, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0107, 0.0143, 0.0230, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0107, 0.0143, 0.0230, 0.0448, 0.1036, 0.2625, 0.6805", \
                        "0.0107, 0.0143, 0.0230, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0107, 0.0143, 0.0230, 0.0448, 0.1036, 0.2625, 0.6805", \
                        "0.0107, 0.0144, 0.0230, 0.0448, 0.1036, 0.2625, 0.6805");
                }
            }
        }
    }
}
