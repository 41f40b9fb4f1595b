library ("bulty_sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80") {
    comment : "bulty: sky130_fd_sc_hd__sdlclkp_4 at tt_025C_1v80, ngspice on Magic extraction with parasitic C";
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
    lu_table_template ("bulty_vio_11_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("bulty_vio_9_7") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("bulty_vio_9_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("bulty_vio_8_7") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("bulty_vio_9_6") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("bulty_vio_8_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("bulty_vio_8_6") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("bulty_constraint_8") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("bulty_constraint_10") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
    cell ("sky130_fd_sc_hd__sdlclkp_4") {
        clock_gating_integrated_cell : "latch_posedge_precontrol";
        area : 22.5216000000;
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
            clock_gate_clock_pin : "true";
            clock : "true";
            capacitance : 0.0041910889;
            rise_capacitance : 0.0043267056;
            fall_capacitance : 0.0040554722;
            timing () {
                related_pin : "CLK";
                related_output_pin : "GCLK";
                timing_type : "min_pulse_width";
                rise_constraint ("bulty_constraint_8") {
                    index_1("0.0100000000, 0.0707106781, 0.0805035590, 0.0902964398, 0.1153071539, 0.1880301547, 0.5000000000, 1.5000000000");
                    values("0.1065, 0.1316, 0.1365, 0.1505, 0.1922, 0.3134, 0.8333, 2.5000");
                }
                fall_constraint ("bulty_constraint_10") {
                    index_1("0.0100000000, 0.0266926956, 0.0712500000, 0.1018750000, 0.1325000000, 0.1581568822, 0.1838137644, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("0.2247, 0.2241, 0.2308, 0.2394, 0.2526, 0.2671, 0.3064, 0.4250, 0.8333, 2.5000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock_gate_enable_pin : "true";
            clock : "false";
            capacitance : 0.0018643167;
            rise_capacitance : 0.0020566500;
            fall_capacitance : 0.0016719833;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("bulty_vio_11_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1584, 0.1805, 0.2159, 0.2438, 0.2773, 0.2984, 0.3209, 0.3425, 0.3640", \
                        "0.1368, 0.1591, 0.1946, 0.2225, 0.2562, 0.2768, 0.2988, 0.3212, 0.3419", \
                        "0.1242, 0.1457, 0.1812, 0.2097, 0.2433, 0.2639, 0.2860, 0.3079, 0.3284", \
                        "0.1097, 0.1318, 0.1671, 0.1948, 0.2282, 0.2488, 0.2710, 0.2922, 0.3121", \
                        "0.0990, 0.1210, 0.1563, 0.1837, 0.2160, 0.2369, 0.2579, 0.2788, 0.2982", \
                        "0.0969, 0.1195, 0.1549, 0.1813, 0.2136, 0.2338, 0.2547, 0.2755, 0.2944", \
                        "0.0994, 0.1211, 0.1564, 0.1834, 0.2155, 0.2351, 0.2557, 0.2763, 0.2946", \
                        "0.1072, 0.1297, 0.1641, 0.1908, 0.2225, 0.2426, 0.2626, 0.2830, 0.3011", \
                        "0.1228, 0.1446, 0.1794, 0.2057, 0.2369, 0.2564, 0.2770, 0.2970, 0.3147", \
                        "0.1487, 0.1706, 0.2053, 0.2315, 0.2625, 0.2823, 0.3019, 0.3219, 0.3395", \
                        "0.1880, 0.2100, 0.2445, 0.2707, 0.3015, 0.3203, 0.3399, 0.3598, 0.3772");
                }
                fall_constraint ("bulty_vio_9_7") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.2124, 0.2326, 0.4119, 0.4726, 0.5439, 0.6277, 0.7263", \
                        "0.1901, 0.2108, 0.3900, 0.4508, 0.5222, 0.6060, 0.7047", \
                        "0.1784, 0.1988, 0.3779, 0.4386, 0.5097, 0.5937, 0.6923", \
                        "0.1653, 0.1851, 0.3642, 0.4248, 0.4954, 0.5794, 0.6780", \
                        "0.1520, 0.1718, 0.3507, 0.4093, 0.4787, 0.5623, 0.6614", \
                        "0.1364, 0.1559, 0.3346, 0.3939, 0.4632, 0.5442, 0.6422", \
                        "0.1172, 0.1372, 0.3150, 0.3741, 0.4432, 0.5251, 0.6223", \
                        "0.1092, 0.1295, 0.3067, 0.3657, 0.4346, 0.5165, 0.6138", \
                        "0.1039, 0.1246, 0.3010, 0.3598, 0.4285, 0.5105, 0.6079");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("bulty_vio_9_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0575, -0.0795, -0.1148, -0.1409, -0.1716, -0.1901, -0.2092, -0.2272, -0.2421", \
                        "-0.0426, -0.0645, -0.0999, -0.1246, -0.1549, -0.1728, -0.1912, -0.2094, -0.2247", \
                        "-0.0368, -0.0586, -0.0936, -0.1179, -0.1476, -0.1654, -0.1834, -0.2006, -0.2156", \
                        "-0.0300, -0.0528, -0.0872, -0.1109, -0.1396, -0.1572, -0.1746, -0.1921, -0.2067", \
                        "-0.0235, -0.0464, -0.0807, -0.1043, -0.1328, -0.1493, -0.1673, -0.1836, -0.1981", \
                        "-0.0190, -0.0420, -0.0761, -0.1002, -0.1276, -0.1444, -0.1613, -0.1776, -0.1920", \
                        "-0.0208, -0.0430, -0.0772, -0.1014, -0.1291, -0.1455, -0.1620, -0.1780, -0.1922", \
                        "-0.0266, -0.0479, -0.0821, -0.1066, -0.1347, -0.1509, -0.1668, -0.1825, -0.1968", \
                        "-0.0378, -0.0596, -0.0926, -0.1172, -0.1455, -0.1620, -0.1785, -0.1935, -0.2080");
                }
                fall_constraint ("bulty_vio_8_7") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1880301547, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.1690, -0.1887, -0.3640, -0.4188, -0.4821, -0.5561, -0.6405", \
                        "-0.1631, -0.1837, -0.3591, -0.4133, -0.4769, -0.5507, -0.6358", \
                        "-0.1557, -0.1759, -0.3515, -0.4070, -0.4713, -0.5455, -0.6315", \
                        "-0.1417, -0.1619, -0.3396, -0.3957, -0.4620, -0.5395, -0.6289", \
                        "-0.1156, -0.1356, -0.3132, -0.3713, -0.4392, -0.5195, -0.6136", \
                        "-0.0955, -0.1155, -0.2929, -0.3514, -0.4197, -0.5008, -0.5971", \
                        "-0.0869, -0.1071, -0.2841, -0.3416, -0.4108, -0.4920, -0.5884", \
                        "-0.0807, -0.1014, -0.2777, -0.3362, -0.4044, -0.4857, -0.5823");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock_gate_test_pin : "true";
            clock : "false";
            capacitance : 0.0017651000;
            rise_capacitance : 0.0018616889;
            fall_capacitance : 0.0016685111;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("bulty_vio_11_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1635, 0.1852, 0.2226, 0.2524, 0.2891, 0.3124, 0.3362, 0.3612, 0.3855", \
                        "0.1420, 0.1639, 0.2014, 0.2311, 0.2679, 0.2904, 0.3149, 0.3393, 0.3626", \
                        "0.1295, 0.1514, 0.1887, 0.2184, 0.2550, 0.2775, 0.3018, 0.3261, 0.3495", \
                        "0.1152, 0.1370, 0.1741, 0.2036, 0.2399, 0.2624, 0.2862, 0.3105, 0.3341", \
                        "0.1043, 0.1264, 0.1635, 0.1926, 0.2278, 0.2505, 0.2740, 0.2973, 0.3202", \
                        "0.1026, 0.1251, 0.1614, 0.1903, 0.2260, 0.2475, 0.2708, 0.2940, 0.3165", \
                        "0.1057, 0.1269, 0.1639, 0.1925, 0.2272, 0.2487, 0.2718, 0.2950, 0.3169", \
                        "0.1137, 0.1351, 0.1718, 0.2001, 0.2345, 0.2563, 0.2786, 0.3016, 0.3232", \
                        "0.1293, 0.1510, 0.1874, 0.2155, 0.2493, 0.2703, 0.2928, 0.3156, 0.3368", \
                        "0.1554, 0.1770, 0.2133, 0.2412, 0.2748, 0.2963, 0.3182, 0.3409, 0.3614", \
                        "0.1949, 0.2164, 0.2525, 0.2803, 0.3137, 0.3345, 0.3568, 0.3795, 0.4006");
                }
                fall_constraint ("bulty_vio_9_6") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.2235, 0.4020, 0.4545, 0.5167, 0.5925, 0.6817", \
                        "0.2010, 0.3800, 0.4325, 0.4946, 0.5696, 0.6597", \
                        "0.1892, 0.3680, 0.4201, 0.4825, 0.5583, 0.6476", \
                        "0.1759, 0.3543, 0.4057, 0.4688, 0.5438, 0.6338", \
                        "0.1624, 0.3409, 0.3913, 0.4531, 0.5276, 0.6179", \
                        "0.1463, 0.3249, 0.3757, 0.4373, 0.5113, 0.5999", \
                        "0.1266, 0.3048, 0.3570, 0.4187, 0.4931, 0.5824", \
                        "0.1183, 0.2968, 0.3486, 0.4105, 0.4850, 0.5744", \
                        "0.1125, 0.2915, 0.3427, 0.4049, 0.4795, 0.5691");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("bulty_vio_8_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0626, -0.0848, -0.1219, -0.1498, -0.1834, -0.2049, -0.2263, -0.2469, -0.2653", \
                        "-0.0483, -0.0702, -0.1075, -0.1340, -0.1675, -0.1874, -0.2083, -0.2292, -0.2480", \
                        "-0.0431, -0.0646, -0.1014, -0.1275, -0.1595, -0.1800, -0.2006, -0.2205, -0.2390", \
                        "-0.0374, -0.0593, -0.0955, -0.1216, -0.1524, -0.1720, -0.1920, -0.2122, -0.2303", \
                        "-0.0319, -0.0538, -0.0897, -0.1156, -0.1459, -0.1644, -0.1842, -0.2039, -0.2220", \
                        "-0.0289, -0.0507, -0.0861, -0.1116, -0.1413, -0.1600, -0.1794, -0.1984, -0.2163", \
                        "-0.0321, -0.0532, -0.0886, -0.1140, -0.1436, -0.1618, -0.1806, -0.1989, -0.2160", \
                        "-0.0515, -0.0724, -0.1069, -0.1321, -0.1613, -0.1792, -0.1974, -0.2154, -0.2322");
                }
                fall_constraint ("bulty_vio_8_6") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1880301547, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.1781, -0.3523, -0.4000, -0.4576, -0.5255, -0.6061", \
                        "-0.1731, -0.3466, -0.3949, -0.4520, -0.5201, -0.6011", \
                        "-0.1652, -0.3398, -0.3876, -0.4454, -0.5141, -0.5959", \
                        "-0.1509, -0.3271, -0.3761, -0.4360, -0.5064, -0.5903", \
                        "-0.1238, -0.3014, -0.3518, -0.4128, -0.4859, -0.5734", \
                        "-0.1034, -0.2812, -0.3323, -0.3943, -0.4681, -0.5565", \
                        "-0.0940, -0.2717, -0.3230, -0.3855, -0.4596, -0.5483", \
                        "-0.0867, -0.2661, -0.3171, -0.3791, -0.4535, -0.5427");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock_gate_out_pin : "true";
            state_function : "CLK&M0";
            max_capacitance : 0.5328470000;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015979900, 0.0051071800, 0.0163225000, 0.0521665000, 0.1667240000, 0.5328470000");
                    values("0.1143, 0.1183, 0.1293, 0.1568, 0.2282, 0.4411, 1.1157", \
                        "0.1186, 0.1226, 0.1336, 0.1611, 0.2325, 0.4454, 1.1200", \
                        "0.1271, 0.1312, 0.1422, 0.1696, 0.2410, 0.4540, 1.1285", \
                        "0.1462, 0.1503, 0.1613, 0.1887, 0.2600, 0.4729, 1.1477", \
                        "0.1853, 0.1896, 0.2011, 0.2292, 0.3008, 0.5138, 1.1886", \
                        "0.2436, 0.2486, 0.2617, 0.2923, 0.3659, 0.5795, 1.2541", \
                        "0.3036, 0.3102, 0.3272, 0.3640, 0.4427, 0.6566, 1.3315");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015979900, 0.0051071800, 0.0163225000, 0.0521665000, 0.1667240000, 0.5328470000");
                    values("0.0271, 0.0302, 0.0395, 0.0671, 0.1562, 0.4538, 1.4145", \
                        "0.0271, 0.0302, 0.0395, 0.0671, 0.1561, 0.4537, 1.4143", \
                        "0.0271, 0.0302, 0.0395, 0.0671, 0.1562, 0.4538, 1.4142", \
                        "0.0271, 0.0303, 0.0395, 0.0672, 0.1562, 0.4538, 1.4143", \
                        "0.0297, 0.0328, 0.0420, 0.0691, 0.1569, 0.4538, 1.4143", \
                        "0.0374, 0.0404, 0.0494, 0.0754, 0.1609, 0.4550, 1.4135", \
                        "0.0531, 0.0569, 0.0667, 0.0912, 0.1699, 0.4574, 1.4151");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015979900, 0.0051071800, 0.0163225000, 0.0521665000, 0.1667240000, 0.5328470000");
                    values("0.1269, 0.1302, 0.1389, 0.1582, 0.1990, 0.2981, 0.5932", \
                        "0.1325, 0.1358, 0.1445, 0.1638, 0.2046, 0.3037, 0.5988", \
                        "0.1458, 0.1491, 0.1578, 0.1771, 0.2179, 0.3170, 0.6121", \
                        "0.1774, 0.1808, 0.1894, 0.2087, 0.2495, 0.3486, 0.6437", \
                        "0.2518, 0.2551, 0.2638, 0.2830, 0.3238, 0.4230, 0.7183", \
                        "0.3923, 0.3965, 0.4074, 0.4309, 0.4762, 0.5779, 0.8730", \
                        "0.6202, 0.6257, 0.6402, 0.6716, 0.7295, 0.8407, 1.1373");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015979900, 0.0051071800, 0.0163225000, 0.0521665000, 0.1667240000, 0.5328470000");
                    values("0.0255, 0.0273, 0.0322, 0.0448, 0.0798, 0.1925, 0.5743", \
                        "0.0255, 0.0273, 0.0323, 0.0448, 0.0799, 0.1925, 0.5742", \
                        "0.0255, 0.0273, 0.0323, 0.0448, 0.0799, 0.1925, 0.5742", \
                        "0.0255, 0.0273, 0.0323, 0.0448, 0.0799, 0.1925, 0.5742", \
                        "0.0260, 0.0279, 0.0328, 0.0453, 0.0801, 0.1926, 0.5742", \
                        "0.0380, 0.0400, 0.0453, 0.0573, 0.0889, 0.1960, 0.5745", \
                        "0.0586, 0.0611, 0.0679, 0.0828, 0.1142, 0.2108, 0.5782");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        statetable ("CLK GATE SCE", "M0") {
            table : "L L L : - : L,L L H : - : H,L H L : - : H,L H H : - : H,H - - : - : N";
        }
    }
}
