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
    lu_table_template ("bulty_constraint_8") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("bulty_vio_8_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("bulty_vio_11_10") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("bulty_vio_7_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
        cell_leakage_power : 0.0091857312;
        leakage_power () {
            value : 0.0099773154;
            when : "!D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.0059242968;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0099416664;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.0125158392;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.0083725326;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0083827368;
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
            capacitance : 0.0013314500;
            rise_capacitance : 0.0013315444;
            fall_capacitance : 0.0013313556;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("bulty_vio_8_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1423, 0.1590, 0.1744, 0.1826, 0.1888, 0.1900, 0.1892, 0.1843, 0.1743", \
                        "0.1200, 0.1362, 0.1516, 0.1597, 0.1659, 0.1668, 0.1658, 0.1615, 0.1512", \
                        "0.1078, 0.1247, 0.1400, 0.1483, 0.1540, 0.1551, 0.1541, 0.1496, 0.1398", \
                        "0.0952, 0.1112, 0.1265, 0.1343, 0.1398, 0.1412, 0.1403, 0.1355, 0.1264", \
                        "0.0820, 0.0977, 0.1126, 0.1199, 0.1252, 0.1267, 0.1253, 0.1206, 0.1111", \
                        "0.0696, 0.0849, 0.0992, 0.1056, 0.1107, 0.1124, 0.1100, 0.1056, 0.0952", \
                        "0.0539, 0.0686, 0.0815, 0.0881, 0.0918, 0.0932, 0.0904, 0.0858, 0.0750", \
                        "0.0343, 0.0463, 0.0576, 0.0631, 0.0667, 0.0665, 0.0639, 0.0579, 0.0476");
                }
                fall_constraint ("bulty_vio_11_10") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.0363, 0.0627, 0.0812, 0.1061, 0.1393, 0.1843, 0.2159, 0.2529, 0.2977, 0.3520", \
                        "0.0112, 0.0367, 0.0551, 0.0799, 0.1128, 0.1572, 0.1888, 0.2257, 0.2711, 0.3245", \
                        "-0.0089, 0.0177, 0.0357, 0.0600, 0.0932, 0.1379, 0.1682, 0.2063, 0.2505, 0.3050", \
                        "-0.0365, -0.0106, 0.0079, 0.0328, 0.0653, 0.1091, 0.1400, 0.1773, 0.2220, 0.2757", \
                        "-0.0733, -0.0464, -0.0285, -0.0041, 0.0287, 0.0725, 0.1034, 0.1397, 0.1842, 0.2377", \
                        "-0.0949, -0.0691, -0.0503, -0.0257, 0.0063, 0.0497, 0.0810, 0.1176, 0.1614, 0.2147", \
                        "-0.1201, -0.0935, -0.0759, -0.0511, -0.0190, 0.0241, 0.0548, 0.0916, 0.1356, 0.1888", \
                        "-0.1524, -0.1258, -0.1079, -0.0838, -0.0517, -0.0087, 0.0223, 0.0584, 0.1022, 0.1551", \
                        "-0.1902, -0.1637, -0.1457, -0.1216, -0.0898, -0.0471, -0.0164, 0.0194, 0.0628, 0.1153", \
                        "-0.2350, -0.2086, -0.1905, -0.1662, -0.1345, -0.0920, -0.0624, -0.0265, 0.0174, 0.0695", \
                        "-0.2876, -0.2614, -0.2438, -0.2205, -0.1889, -0.1465, -0.1165, -0.0805, -0.0378, 0.0139");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("bulty_vio_7_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.1372, -0.1541, -0.1617, -0.1703, -0.1784, -0.1843, -0.1848, -0.1794, -0.1700", \
                        "-0.1142, -0.1308, -0.1390, -0.1471, -0.1552, -0.1611, -0.1611, -0.1568, -0.1466", \
                        "-0.1015, -0.1182, -0.1263, -0.1342, -0.1416, -0.1484, -0.1490, -0.1440, -0.1339", \
                        "-0.0861, -0.1029, -0.1109, -0.1186, -0.1268, -0.1329, -0.1332, -0.1283, -0.1184", \
                        "-0.0681, -0.0852, -0.0928, -0.1007, -0.1088, -0.1148, -0.1145, -0.1097, -0.0994", \
                        "-0.0461, -0.0636, -0.0708, -0.0787, -0.0867, -0.0924, -0.0913, -0.0865, -0.0756", \
                        "0.0455, 0.0289, 0.0218, 0.0130, 0.0053, 0.0000, 0.0010, 0.0069, 0.0183");
                }
                fall_constraint ("bulty_vio_11_10") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0298, -0.0564, -0.0754, -0.1011, -0.1345, -0.1798, -0.2117, -0.2491, -0.2944, -0.3494", \
                        "-0.0040, -0.0311, -0.0496, -0.0746, -0.1078, -0.1528, -0.1847, -0.2220, -0.2671, -0.3220", \
                        "0.0159, -0.0111, -0.0302, -0.0548, -0.0884, -0.1326, -0.1642, -0.2017, -0.2473, -0.3016", \
                        "0.0431, 0.0162, -0.0025, -0.0277, -0.0606, -0.1050, -0.1362, -0.1738, -0.2189, -0.2724", \
                        "0.0787, 0.0518, 0.0330, 0.0083, -0.0243, -0.0688, -0.1000, -0.1364, -0.1812, -0.2354", \
                        "0.1003, 0.0734, 0.0553, 0.0301, -0.0028, -0.0457, -0.0770, -0.1144, -0.1589, -0.2118", \
                        "0.1256, 0.0987, 0.0804, 0.0558, 0.0224, -0.0208, -0.0521, -0.0886, -0.1327, -0.1862", \
                        "0.1577, 0.1307, 0.1123, 0.0875, 0.0553, 0.0119, -0.0182, -0.0554, -0.0994, -0.1525", \
                        "0.1954, 0.1683, 0.1502, 0.1258, 0.0936, 0.0503, 0.0195, -0.0164, -0.0600, -0.1128", \
                        "0.2402, 0.2137, 0.1954, 0.1708, 0.1388, 0.0960, 0.0656, 0.0290, -0.0145, -0.0672", \
                        "0.2945, 0.2670, 0.2490, 0.2247, 0.1927, 0.1497, 0.1204, 0.0841, 0.0407, -0.0117");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0013311750;
            rise_capacitance : 0.0013311556;
            fall_capacitance : 0.0013311944;
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("bulty_constraint_8") {
                    index_1("0.0100000000, 0.0403553391, 0.0534186614, 0.0620646698, 0.0663876740, 0.0707106781, 0.5000000000, 1.5000000000");
                    values("0.1153, 0.1131, 0.1124, 0.1124, 0.1119, 0.1179, 0.8333, 2.5000");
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
                    values("0.2111, 0.2185, 0.2354, 0.2774, 0.3849, 0.6639, 1.3924", \
                        "0.2153, 0.2227, 0.2397, 0.2816, 0.3892, 0.6681, 1.3967", \
                        "0.2241, 0.2315, 0.2485, 0.2905, 0.3980, 0.6769, 1.4055", \
                        "0.2365, 0.2438, 0.2608, 0.3028, 0.4103, 0.6892, 1.4178", \
                        "0.2505, 0.2579, 0.2749, 0.3169, 0.4244, 0.7033, 1.4319", \
                        "0.2593, 0.2667, 0.2836, 0.3257, 0.4331, 0.7121, 1.4406", \
                        "0.2435, 0.2509, 0.2678, 0.3099, 0.4174, 0.6963, 1.4249");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0150, 0.0227, 0.0437, 0.1011, 0.2526, 0.6491, 1.6871", \
                        "0.0150, 0.0227, 0.0436, 0.1011, 0.2524, 0.6491, 1.6871", \
                        "0.0150, 0.0227, 0.0437, 0.1010, 0.2527, 0.6492, 1.6871", \
                        "0.0150, 0.0227, 0.0437, 0.1011, 0.2526, 0.6492, 1.6871", \
                        "0.0151, 0.0227, 0.0437, 0.1011, 0.2527, 0.6492, 1.6871", \
                        "0.0151, 0.0227, 0.0437, 0.1011, 0.2526, 0.6492, 1.6871", \
                        "0.0151, 0.0227, 0.0437, 0.1011, 0.2527, 0.6492, 1.6871");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1382, 0.1436, 0.1539, 0.1748, 0.2226, 0.3435, 0.6553", \
                        "0.1435, 0.1489, 0.1592, 0.1801, 0.2279, 0.3489, 0.6610", \
                        "0.1571, 0.1624, 0.1728, 0.1936, 0.2414, 0.3627, 0.6755", \
                        "0.1865, 0.1918, 0.2022, 0.2230, 0.2708, 0.3924, 0.7067", \
                        "0.2361, 0.2414, 0.2517, 0.2726, 0.3203, 0.4421, 0.7584", \
                        "0.3170, 0.3224, 0.3327, 0.3536, 0.4014, 0.5231, 0.8408", \
                        "0.4551, 0.4604, 0.4708, 0.4916, 0.5394, 0.6611, 0.9791");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0104, 0.0142, 0.0230, 0.0448, 0.1036, 0.2626, 0.6805", \
                        "0.0104, 0.0142, 0.0230, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0105, 0.0142, 0.0230, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0104, 0.0142, 0.0230, 0.0448, 0.1036, 0.2626, 0.6806", \
                        "0.0104, 0.0142, 0.0229, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0105, 0.0142, 0.0230, 0.0448, 0.1036, 0.2625, 0.6806", \
                        "0.0105, 0.0142, 0.0230, 0.0449, 0.1037, 0.2626, 0.6806");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1874, 0.1948, 0.2118, 0.2538, 0.3614, 0.6403, 1.3688", \
                        "0.1917, 0.1991, 0.2161, 0.2581, 0.3657, 0.6446, 1.3731", \
                        "0.2011, 0.2085, 0.2255, 0.2675, 0.3750, 0.6540, 1.3825", \
                        "0.2176, 0.2251, 0.2420, 0.2841, 0.3916, 0.6705, 1.3990", \
                        "0.2399, 0.2474, 0.2643, 0.3063, 0.4139, 0.6928, 1.4213", \
                        "0.2640, 0.2714, 0.2884, 0.3304, 0.4379, 0.7169, 1.4454", \
                        "0.2761, 0.2835, 0.3005, 0.3425, 0.4500, 0.7290, 1.4575");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0151, 0.0227, 0.0437, 0.1011, 0.2527, 0.6491, 1.6872", \
                        "0.0151, 0.0227, 0.0436, 0.1012, 0.2525, 0.6491, 1.6872", \
                        "0.0151, 0.0227, 0.0437, 0.1010, 0.2525, 0.6492, 1.6871", \
                        "0.0151, 0.0227, 0.0438, 0.1011, 0.2527, 0.6492, 1.6872", \
                        "0.0150, 0.0227, 0.0438, 0.1010, 0.2527, 0.6492, 1.6871", \
                        "0.0151, 0.0227, 0.0437, 0.1012, 0.2526, 0.6491, 1.6872", \
                        "0.0151, 0.0227, 0.0437, 0.1012, 0.2525, 0.6491, 1.6872");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1470, 0.1524, 0.1628, 0.1836, 0.2313, 0.3530, 0.6686", \
                        "0.1516, 0.1570, 0.1673, 0.1882, 0.2359, 0.3575, 0.6733", \
                        "0.1620, 0.1674, 0.1778, 0.1986, 0.2464, 0.3680, 0.6840", \
                        "0.1787, 0.1842, 0.1946, 0.2154, 0.2631, 0.3848, 0.7013", \
                        "0.1999, 0.2053, 0.2157, 0.2365, 0.2842, 0.4059, 0.7232", \
                        "0.2199, 0.2252, 0.2357, 0.2565, 0.3042, 0.4259, 0.7436", \
                        "0.2184, 0.2238, 0.2342, 0.2550, 0.3028, 0.4244, 0.7423");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0107, 0.0144, 0.0230, 0.0449, 0.1036, 0.2626, 0.6805", \
                        "0.0107, 0.0144, 0.0230, 0.0449, 0.1036, 0.2626, 0.6806", \
                        "0.0107, 0.0144, 0.0231, 0.0449, 0.1036, 0.2625, 0.6805", \
                        "0.0107, 0.0144, 0.0230, 0.0449, 0.1036, 0.2626, 0.6805", \
                        "0.0107, 0.0144, 0.0230, 0.0449, 0.1036, 0.2625, 0.6806", \
                        "0.0107, 0.0144, 0.0231, 0.0449, 0.1036, 0.2625, 0.6806", \
                        "0.0107, 0.0144, 0.0231, 0.0449, 0.1037, 0.2625, 0.6805");
                }
            }
        }
    }
}
