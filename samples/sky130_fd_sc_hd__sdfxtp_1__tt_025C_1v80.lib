library ("bulty_sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80") {
    comment : "bulty: sky130_fd_sc_hd__sdfxtp_1 at tt_025C_1v80, ngspice on Magic extraction with parasitic C";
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
    lu_table_template ("bulty_vio_9_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("bulty_vio_10_6") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("bulty_vio_8_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("bulty_vio_13_14") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }
    lu_table_template ("bulty_vio_15_13") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("bulty_constraint_9") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        area : 26.2752000000;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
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
        pin ("CLK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0018046528;
            rise_capacitance : 0.0019181722;
            fall_capacitance : 0.0016911333;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("bulty_constraint_9") {
                    index_1("0.0100000000, 0.0707106781, 0.0930089160, 0.0981425867, 0.1035596128, 0.1153071539, 0.1880301547, 0.5000000000, 1.5000000000");
                    values("0.1524, 0.1589, 0.1643, 0.1661, 0.1726, 0.1922, 0.3134, 0.8333, 2.5000");
                }
                fall_constraint ("bulty_constraint_8") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.1602244519, 0.1937500000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("0.2452, 0.2571, 0.2813, 0.2979, 0.3229, 0.4250, 0.8333, 2.5000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0015688111;
            rise_capacitance : 0.0016508833;
            fall_capacitance : 0.0014867389;
            nextstate_type : "data";
        }
        pin ("SCD") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0016772417;
            rise_capacitance : 0.0016864778;
            fall_capacitance : 0.0016680056;
            nextstate_type : "scan_in";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("bulty_vio_9_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1640, 0.1824, 0.2150, 0.2466, 0.2882, 0.3162, 0.3478, 0.3815, 0.4173", \
                        "0.1388, 0.1569, 0.1905, 0.2212, 0.2634, 0.2914, 0.3231, 0.3566, 0.3921", \
                        "0.1242, 0.1424, 0.1749, 0.2067, 0.2482, 0.2758, 0.3071, 0.3412, 0.3759", \
                        "0.1084, 0.1265, 0.1593, 0.1897, 0.2313, 0.2582, 0.2889, 0.3220, 0.3572", \
                        "0.0943, 0.1124, 0.1453, 0.1764, 0.2160, 0.2426, 0.2722, 0.3045, 0.3381", \
                        "0.0831, 0.1011, 0.1344, 0.1648, 0.2044, 0.2305, 0.2597, 0.2909, 0.3232", \
                        "0.0760, 0.0942, 0.1268, 0.1572, 0.1970, 0.2227, 0.2513, 0.2818, 0.3134", \
                        "0.0758, 0.0939, 0.1264, 0.1571, 0.1972, 0.2226, 0.2514, 0.2818, 0.3124", \
                        "0.0807, 0.0986, 0.1311, 0.1614, 0.2010, 0.2273, 0.2551, 0.2853, 0.3164");
                }
                fall_constraint ("bulty_vio_10_6") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.2709, 0.4508, 0.5061, 0.5737, 0.6548, 0.7512", \
                        "0.2473, 0.4277, 0.4828, 0.5502, 0.6314, 0.7280", \
                        "0.2335, 0.4139, 0.4688, 0.5364, 0.6168, 0.7137", \
                        "0.2150, 0.3953, 0.4500, 0.5179, 0.5989, 0.6964", \
                        "0.1927, 0.3730, 0.4278, 0.4956, 0.5772, 0.6749", \
                        "0.1662, 0.3464, 0.4016, 0.4692, 0.5516, 0.6496", \
                        "0.1496, 0.3297, 0.3856, 0.4536, 0.5353, 0.6334", \
                        "0.1330, 0.3130, 0.3679, 0.4366, 0.5191, 0.6173", \
                        "0.1170, 0.2971, 0.3518, 0.4205, 0.5031, 0.6014", \
                        "0.1030, 0.2830, 0.3385, 0.4062, 0.4890, 0.5874");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("bulty_vio_8_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.1039, -0.1216, -0.1547, -0.1841, -0.2222, -0.2472, -0.2748, -0.3026, -0.3305", \
                        "-0.0875, -0.1056, -0.1381, -0.1676, -0.2059, -0.2307, -0.2580, -0.2864, -0.3150", \
                        "-0.0714, -0.0896, -0.1223, -0.1518, -0.1901, -0.2148, -0.2421, -0.2706, -0.2994", \
                        "-0.0623, -0.0798, -0.1133, -0.1428, -0.1811, -0.2059, -0.2332, -0.2618, -0.2907", \
                        "-0.0533, -0.0718, -0.1044, -0.1340, -0.1725, -0.1973, -0.2246, -0.2533, -0.2825", \
                        "-0.0483, -0.0664, -0.0990, -0.1286, -0.1671, -0.1926, -0.2192, -0.2480, -0.2772", \
                        "-0.0497, -0.0672, -0.1000, -0.1299, -0.1688, -0.1933, -0.2210, -0.2490, -0.2783", \
                        "-0.0549, -0.0735, -0.1056, -0.1356, -0.1746, -0.1994, -0.2268, -0.2556, -0.2849");
                }
                fall_constraint ("bulty_vio_8_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.1266, -0.1501, -0.1928, -0.2358, -0.2981, -0.3435, -0.3962, -0.4587, -0.5323", \
                        "-0.1102, -0.1332, -0.1756, -0.2194, -0.2828, -0.3286, -0.3837, -0.4478, -0.5234", \
                        "-0.0903, -0.1137, -0.1561, -0.1993, -0.2656, -0.3138, -0.3718, -0.4405, -0.5216", \
                        "-0.0757, -0.0987, -0.1419, -0.1847, -0.2520, -0.3011, -0.3604, -0.4317, -0.5160", \
                        "-0.0578, -0.0801, -0.1226, -0.1663, -0.2337, -0.2843, -0.3456, -0.4185, -0.5057", \
                        "-0.0337, -0.0567, -0.0993, -0.1421, -0.2105, -0.2620, -0.3246, -0.3989, -0.4898", \
                        "-0.0213, -0.0449, -0.0878, -0.1305, -0.1989, -0.2502, -0.3136, -0.3892, -0.4800", \
                        "-0.0103, -0.0347, -0.0783, -0.1208, -0.1888, -0.2410, -0.3044, -0.3807, -0.4724");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0035905444;
            rise_capacitance : 0.0037519111;
            fall_capacitance : 0.0034291778;
            nextstate_type : "scan_enable";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("bulty_vio_13_14") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.7549018242, 0.8660254038, 0.9935066732, 1.1397535285, 1.3075283143, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.5736013452, 0.6580370065, 0.7549018242, 0.8660254038, 0.9935066732, 1.1397535285, 1.5000000000");
                    values("0.2760, 0.2975, 0.3099, 0.3243, 0.3411, 0.3503, 0.3586, 0.3633, 0.3675, 0.3718, 0.3757, 0.3796, 0.3861, 0.4207", \
                        "0.2532, 0.2745, 0.2871, 0.3019, 0.3185, 0.3276, 0.3358, 0.3405, 0.3448, 0.3492, 0.3532, 0.3566, 0.3620, 0.3959", \
                        "0.2393, 0.2606, 0.2741, 0.2882, 0.3047, 0.3142, 0.3228, 0.3271, 0.3319, 0.3358, 0.3393, 0.3430, 0.3464, 0.3797", \
                        "0.2206, 0.2419, 0.2547, 0.2697, 0.2862, 0.2951, 0.3031, 0.3079, 0.3123, 0.3167, 0.3206, 0.3240, 0.3269, 0.3593", \
                        "0.1972, 0.2186, 0.2305, 0.2452, 0.2620, 0.2713, 0.2797, 0.2839, 0.2888, 0.2927, 0.2971, 0.3008, 0.3059, 0.3384", \
                        "0.1689, 0.1904, 0.2028, 0.2172, 0.2339, 0.2430, 0.2513, 0.2560, 0.2603, 0.2648, 0.2688, 0.2739, 0.2895, 0.3206", \
                        "0.1519, 0.1734, 0.1858, 0.2002, 0.2169, 0.2261, 0.2344, 0.2393, 0.2438, 0.2476, 0.2530, 0.2677, 0.2834, 0.3130", \
                        "0.1434, 0.1649, 0.1773, 0.1917, 0.2084, 0.2171, 0.2259, 0.2307, 0.2352, 0.2392, 0.2505, 0.2654, 0.2805, 0.3103", \
                        "0.1347, 0.1562, 0.1686, 0.1830, 0.1998, 0.2090, 0.2173, 0.2220, 0.2264, 0.2345, 0.2488, 0.2640, 0.2782, 0.3082", \
                        "0.1264, 0.1479, 0.1602, 0.1748, 0.1914, 0.2007, 0.2091, 0.2141, 0.2206, 0.2346, 0.2478, 0.2623, 0.2770, 0.3067", \
                        "0.1180, 0.1395, 0.1521, 0.1666, 0.1833, 0.1925, 0.2008, 0.2076, 0.2203, 0.2345, 0.2477, 0.2626, 0.2766, 0.3060", \
                        "0.1105, 0.1311, 0.1444, 0.1592, 0.1757, 0.1847, 0.1967, 0.2091, 0.2217, 0.2354, 0.2489, 0.2633, 0.2776, 0.3066", \
                        "0.1030, 0.1246, 0.1372, 0.1519, 0.1688, 0.1787, 0.2000, 0.2119, 0.2244, 0.2385, 0.2514, 0.2661, 0.2798, 0.3083");
                }
                fall_constraint ("bulty_vio_15_13") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.2401115927, 0.3066187818, 0.3915474312, 0.4424632364, 0.5000000000, 0.6580370065, 0.7549018242, 0.8660254038, 0.9935066732, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.7549018242, 0.8660254038, 1.1397535285, 1.3075283143, 1.5000000000");
                    values("0.2190, 0.2417, 0.2592, 0.2916, 0.3372, 0.3656, 0.3984, 0.4499, 0.4799, 0.5132, 0.5905, 0.6334, 0.6817", \
                        "0.1964, 0.2193, 0.2358, 0.2663, 0.3122, 0.3402, 0.3735, 0.4272, 0.4573, 0.4908, 0.5676, 0.6113, 0.6582", \
                        "0.1824, 0.2062, 0.2213, 0.2515, 0.2968, 0.3255, 0.3600, 0.4130, 0.4431, 0.4766, 0.5534, 0.5968, 0.6443", \
                        "0.1636, 0.1862, 0.2027, 0.2354, 0.2811, 0.3096, 0.3425, 0.3939, 0.4239, 0.4574, 0.5343, 0.5784, 0.6256", \
                        "0.1516, 0.1756, 0.1961, 0.2287, 0.2739, 0.3026, 0.3348, 0.3822, 0.4126, 0.4464, 0.5235, 0.5672, 0.6148", \
                        "0.1431, 0.1684, 0.1888, 0.2214, 0.2680, 0.2960, 0.3283, 0.3706, 0.4002, 0.4335, 0.5107, 0.5541, 0.6022", \
                        "0.1377, 0.1629, 0.1835, 0.2160, 0.2612, 0.2899, 0.3229, 0.3651, 0.3886, 0.4203, 0.4966, 0.5404, 0.5883", \
                        "0.1345, 0.1597, 0.1803, 0.2129, 0.2593, 0.2868, 0.3196, 0.3619, 0.3865, 0.4130, 0.4892, 0.5333, 0.5811", \
                        "0.1319, 0.1571, 0.1778, 0.2104, 0.2560, 0.2843, 0.3171, 0.3593, 0.3842, 0.4096, 0.4820, 0.5263, 0.5739", \
                        "0.1272, 0.1521, 0.1728, 0.2052, 0.2508, 0.2792, 0.3119, 0.3550, 0.3786, 0.4047, 0.4646, 0.5088, 0.5563", \
                        "0.1255, 0.1502, 0.1709, 0.2033, 0.2499, 0.2777, 0.3099, 0.3530, 0.3767, 0.4028, 0.4616, 0.4994, 0.5473", \
                        "0.1246, 0.1491, 0.1698, 0.2023, 0.2478, 0.2768, 0.3087, 0.3518, 0.3756, 0.4017, 0.4601, 0.4935, 0.5382", \
                        "0.1239, 0.1485, 0.1697, 0.2016, 0.2472, 0.2755, 0.3083, 0.3510, 0.3757, 0.4009, 0.4597, 0.4931, 0.5293", \
                        "0.1241, 0.1489, 0.1696, 0.2020, 0.2477, 0.2761, 0.3089, 0.3510, 0.3758, 0.4011, 0.4603, 0.4941, 0.5298", \
                        "0.1288, 0.1538, 0.1742, 0.2062, 0.2517, 0.2800, 0.3126, 0.3557, 0.3794, 0.4054, 0.4639, 0.4980, 0.5339");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            max_capacitance : 0.1629740000;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.2708, 0.2780, 0.2951, 0.3376, 0.4468, 0.7306, 1.4732", \
                        "0.2755, 0.2827, 0.2999, 0.3424, 0.4515, 0.7353, 1.4780", \
                        "0.2865, 0.2937, 0.3109, 0.3534, 0.4626, 0.7463, 1.4890", \
                        "0.3117, 0.3190, 0.3361, 0.3786, 0.4878, 0.7715, 1.5142", \
                        "0.3576, 0.3648, 0.3820, 0.4245, 0.5337, 0.8174, 1.5601", \
                        "0.4203, 0.4275, 0.4447, 0.4872, 0.5964, 0.8801, 1.6227", \
                        "0.4924, 0.4996, 0.5168, 0.5593, 0.6685, 0.9523, 1.6949");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0253, 0.0329, 0.0537, 0.1109, 0.2642, 0.6674, 1.7255", \
                        "0.0253, 0.0329, 0.0537, 0.1109, 0.2642, 0.6673, 1.7258", \
                        "0.0253, 0.0329, 0.0537, 0.1109, 0.2642, 0.6673, 1.7257", \
                        "0.0253, 0.0329, 0.0537, 0.1110, 0.2642, 0.6672, 1.7257", \
                        "0.0253, 0.0329, 0.0537, 0.1110, 0.2642, 0.6673, 1.7255", \
                        "0.0253, 0.0329, 0.0537, 0.1109, 0.2642, 0.6673, 1.7253", \
                        "0.0254, 0.0330, 0.0537, 0.1110, 0.2642, 0.6672, 1.7259");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.2847, 0.2900, 0.3011, 0.3237, 0.3735, 0.4974, 0.8190", \
                        "0.2896, 0.2949, 0.3060, 0.3286, 0.3784, 0.5023, 0.8240", \
                        "0.3008, 0.3061, 0.3172, 0.3398, 0.3896, 0.5135, 0.8355", \
                        "0.3261, 0.3314, 0.3425, 0.3651, 0.4149, 0.5388, 0.8614", \
                        "0.3711, 0.3764, 0.3875, 0.4101, 0.4599, 0.5839, 0.9071", \
                        "0.4313, 0.4366, 0.4477, 0.4703, 0.5201, 0.6440, 0.9678", \
                        "0.4986, 0.5039, 0.5150, 0.5376, 0.5874, 0.7114, 1.0353");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0181, 0.0218, 0.0306, 0.0524, 0.1105, 0.2703, 0.6960", \
                        "0.0181, 0.0218, 0.0306, 0.0524, 0.1105, 0.2703, 0.6960", \
                        "0.0181, 0.0218, 0.0306, 0.0524, 0.1105, 0.2703, 0.6960", \
                        "0.0181, 0.0218, 0.0306, 0.0524, 0.1105, 0.2703, 0.6960", \
                        "0.0181, 0.0218, 0.0306, 0.0524, 0.1105, 0.2703, 0.6960", \
                        "0.0181, 0.0218, 0.0306, 0.0524, 0.1105, 0.2703, 0.6960", \
                        "0.0181, 0.0218, 0.0306, 0.0524, 0.1105, 0.2703, 0.6960");
                }
            }
        }
        test_cell () {
            ff ("IQ", "IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
        }
    }
}
