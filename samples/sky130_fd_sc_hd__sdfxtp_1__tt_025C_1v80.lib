library ("bulty_sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80") {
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
    lu_table_template ("bulty_vio_9_10") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("bulty_vio_11_10") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("bulty_vio_7_10") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("bulty_vio_8_6") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("bulty_vio_8_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("bulty_vio_9_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("bulty_vio_7_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("bulty_vio_13_11") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("bulty_vio_11_11") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("bulty_vio_10_15") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
    }
    lu_table_template ("bulty_vio_10_13") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("bulty_constraint_6") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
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
        cell_leakage_power : 0.0165529023;
        leakage_power () {
            value : 0.0168672798;
            when : "!CLK&!D&!SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0128303172;
            when : "!CLK&!D&!SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0194206482;
            when : "!CLK&!D&!SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0153839700;
            when : "!CLK&!D&!SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0168985818;
            when : "!CLK&!D&SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0128604186;
            when : "!CLK&!D&SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0173188368;
            when : "!CLK&!D&SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0130905414;
            when : "!CLK&!D&SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0196154892;
            when : "!CLK&D&!SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0153878076;
            when : "!CLK&D&!SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0194801994;
            when : "!CLK&D&!SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0154422810;
            when : "!CLK&D&!SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0196130592;
            when : "!CLK&D&SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0153851130;
            when : "!CLK&D&SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0197279028;
            when : "!CLK&D&SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0155002050;
            when : "!CLK&D&SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0127249524;
            when : "CLK&!D&!SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0105077844;
            when : "CLK&!D&!SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0152749116;
            when : "CLK&!D&!SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0130342752;
            when : "CLK&!D&!SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0127543122;
            when : "CLK&!D&SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0105380568;
            when : "CLK&!D&SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0196361424;
            when : "CLK&!D&SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0172357362;
            when : "CLK&!D&SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0219368970;
            when : "CLK&D&!SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0195621948;
            when : "CLK&D&!SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0153350640;
            when : "CLK&D&!SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0131202504;
            when : "CLK&D&!SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0219304170;
            when : "CLK&D&SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0195596766;
            when : "CLK&D&SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0220453038;
            when : "CLK&D&SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0196742466;
            when : "CLK&D&SCD&SCE&Q";
        }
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
            capacitance : 0.0013343167;
            rise_capacitance : 0.0013316056;
            fall_capacitance : 0.0013370278;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("bulty_constraint_6") {
                    index_1("0.0100000000, 0.0403553391, 0.0555330086, 0.0707106781, 0.5000000000, 1.5000000000");
                    values("0.0919, 0.0925, 0.0936, 0.1179, 0.8333, 2.5000");
                }
                fall_constraint ("bulty_constraint_8") {
                    index_1("0.0100000000, 0.0403553391, 0.0707106781, 0.0930089160, 0.1153071539, 0.1880301547, 0.5000000000, 1.5000000000");
                    values("0.1309, 0.1341, 0.1449, 0.1567, 0.1922, 0.3134, 0.8333, 2.5000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0013322139;
            rise_capacitance : 0.0013325611;
            fall_capacitance : 0.0013318667;
            nextstate_type : "data";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("bulty_vio_9_10") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.0666, 0.0867, 0.1007, 0.1195, 0.1432, 0.1698, 0.1847, 0.1991, 0.2114, 0.2206", \
                        "0.0604, 0.0805, 0.0936, 0.1131, 0.1362, 0.1627, 0.1786, 0.1931, 0.2053, 0.2144", \
                        "0.0496, 0.0694, 0.0830, 0.1013, 0.1233, 0.1492, 0.1642, 0.1788, 0.1908, 0.1997", \
                        "0.0445, 0.0644, 0.0774, 0.0948, 0.1162, 0.1410, 0.1554, 0.1695, 0.1813, 0.1899", \
                        "0.0402, 0.0601, 0.0730, 0.0901, 0.1105, 0.1337, 0.1470, 0.1603, 0.1717, 0.1797", \
                        "0.0378, 0.0570, 0.0704, 0.0863, 0.1060, 0.1284, 0.1408, 0.1534, 0.1645, 0.1722", \
                        "0.0379, 0.0578, 0.0700, 0.0859, 0.1048, 0.1257, 0.1384, 0.1500, 0.1607, 0.1677", \
                        "0.0469, 0.0665, 0.0787, 0.0946, 0.1126, 0.1321, 0.1442, 0.1550, 0.1653, 0.1720", \
                        "0.0747, 0.0933, 0.1053, 0.1209, 0.1384, 0.1571, 0.1687, 0.1788, 0.1880, 0.1948");
                }
                fall_constraint ("bulty_vio_11_10") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1327, 0.1534, 0.2014, 0.2502, 0.2815, 0.3180, 0.3644, 0.4204, 0.4880, 0.5701", \
                        "0.1254, 0.1461, 0.1948, 0.2434, 0.2744, 0.3107, 0.3579, 0.4142, 0.4800, 0.5602", \
                        "0.1115, 0.1322, 0.1801, 0.2289, 0.2609, 0.2967, 0.3441, 0.3996, 0.4648, 0.5420", \
                        "0.1023, 0.1230, 0.1710, 0.2199, 0.2519, 0.2876, 0.3350, 0.3906, 0.4563, 0.5327", \
                        "0.0912, 0.1118, 0.1601, 0.2090, 0.2410, 0.2768, 0.3242, 0.3801, 0.4462, 0.5234", \
                        "0.0786, 0.0992, 0.1484, 0.1971, 0.2279, 0.2639, 0.3115, 0.3675, 0.4346, 0.5124", \
                        "0.0659, 0.0866, 0.1352, 0.1836, 0.2153, 0.2507, 0.2987, 0.3550, 0.4215, 0.5004", \
                        "0.0598, 0.0804, 0.1293, 0.1774, 0.2082, 0.2442, 0.2914, 0.3483, 0.4151, 0.4942", \
                        "0.0552, 0.0758, 0.1250, 0.1729, 0.2035, 0.2391, 0.2870, 0.3430, 0.4100, 0.4895", \
                        "0.0536, 0.0745, 0.1236, 0.1714, 0.2019, 0.2375, 0.2850, 0.3412, 0.4082, 0.4878", \
                        "0.0567, 0.0780, 0.1269, 0.1747, 0.2052, 0.2407, 0.2875, 0.3440, 0.4111, 0.4907");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("bulty_vio_7_10") {
                    index_1("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0429, -0.0629, -0.0766, -0.0930, -0.1123, -0.1319, -0.1427, -0.1516, -0.1574, -0.1597", \
                        "-0.0328, -0.0532, -0.0663, -0.0817, -0.1002, -0.1204, -0.1313, -0.1403, -0.1475, -0.1500", \
                        "-0.0275, -0.0475, -0.0605, -0.0757, -0.0937, -0.1130, -0.1238, -0.1337, -0.1412, -0.1441", \
                        "-0.0269, -0.0466, -0.0592, -0.0745, -0.0914, -0.1104, -0.1213, -0.1310, -0.1393, -0.1429", \
                        "-0.0298, -0.0490, -0.0609, -0.0763, -0.0929, -0.1120, -0.1231, -0.1325, -0.1401, -0.1449", \
                        "-0.0415, -0.0610, -0.0728, -0.0881, -0.1044, -0.1230, -0.1329, -0.1424, -0.1507, -0.1547", \
                        "-0.0721, -0.0911, -0.1028, -0.1179, -0.1348, -0.1523, -0.1622, -0.1717, -0.1792, -0.1838");
                }
                fall_constraint ("bulty_vio_8_6") {
                    index_1("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0747, -0.2466, -0.2872, -0.3337, -0.3872, -0.4507", \
                        "-0.0588, -0.2355, -0.2779, -0.3268, -0.3840, -0.4506", \
                        "-0.0417, -0.2202, -0.2639, -0.3159, -0.3761, -0.4469", \
                        "-0.0301, -0.2087, -0.2534, -0.3058, -0.3677, -0.4396", \
                        "-0.0190, -0.1979, -0.2422, -0.2953, -0.3579, -0.4316", \
                        "-0.0088, -0.1884, -0.2332, -0.2870, -0.3502, -0.4246", \
                        "-0.0076, -0.1870, -0.2324, -0.2857, -0.3493, -0.4251", \
                        "-0.0112, -0.1904, -0.2353, -0.2891, -0.3533, -0.4292");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0011488861;
            rise_capacitance : 0.0011618944;
            fall_capacitance : 0.0011358778;
            nextstate_type : "scan_in";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("bulty_vio_8_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.0878, 0.1062, 0.1378, 0.1633, 0.1951, 0.2146, 0.2349, 0.2559, 0.2747", \
                        "0.0700, 0.0879, 0.1198, 0.1448, 0.1757, 0.1961, 0.2160, 0.2363, 0.2545", \
                        "0.0650, 0.0831, 0.1146, 0.1386, 0.1691, 0.1888, 0.2086, 0.2285, 0.2464", \
                        "0.0609, 0.0792, 0.1101, 0.1344, 0.1643, 0.1830, 0.2025, 0.2217, 0.2393", \
                        "0.0582, 0.0768, 0.1076, 0.1311, 0.1607, 0.1792, 0.1984, 0.2174, 0.2349", \
                        "0.0596, 0.0767, 0.1075, 0.1315, 0.1608, 0.1790, 0.1977, 0.2163, 0.2338", \
                        "0.0682, 0.0867, 0.1165, 0.1402, 0.1691, 0.1871, 0.2056, 0.2238, 0.2407", \
                        "0.0953, 0.1134, 0.1437, 0.1673, 0.1957, 0.2135, 0.2318, 0.2498, 0.2666");
                }
                fall_constraint ("bulty_vio_9_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1786, 0.2025, 0.2459, 0.2890, 0.3532, 0.3990, 0.4541, 0.5205, 0.6027", \
                        "0.1566, 0.1802, 0.2235, 0.2665, 0.3305, 0.3772, 0.4316, 0.4971, 0.5746", \
                        "0.1474, 0.1718, 0.2152, 0.2579, 0.3224, 0.3691, 0.4242, 0.4900, 0.5670", \
                        "0.1383, 0.1621, 0.2056, 0.2486, 0.3130, 0.3598, 0.4160, 0.4824, 0.5606", \
                        "0.1278, 0.1517, 0.1950, 0.2389, 0.3031, 0.3501, 0.4067, 0.4736, 0.5535", \
                        "0.1165, 0.1406, 0.1838, 0.2275, 0.2930, 0.3403, 0.3974, 0.4652, 0.5459", \
                        "0.1074, 0.1315, 0.1754, 0.2182, 0.2839, 0.3326, 0.3896, 0.4585, 0.5405", \
                        "0.1070, 0.1311, 0.1755, 0.2181, 0.2836, 0.3321, 0.3895, 0.4586, 0.5408", \
                        "0.1116, 0.1358, 0.1797, 0.2232, 0.2883, 0.3364, 0.3946, 0.4639, 0.5464");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("bulty_vio_7_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0631, -0.0811, -0.1115, -0.1350, -0.1635, -0.1807, -0.1982, -0.2138, -0.2275", \
                        "-0.0531, -0.0709, -0.1015, -0.1252, -0.1539, -0.1711, -0.1884, -0.2056, -0.2196", \
                        "-0.0487, -0.0664, -0.0965, -0.1199, -0.1483, -0.1655, -0.1837, -0.2006, -0.2161", \
                        "-0.0479, -0.0655, -0.0958, -0.1192, -0.1473, -0.1646, -0.1819, -0.1997, -0.2153", \
                        "-0.0506, -0.0679, -0.0987, -0.1219, -0.1497, -0.1671, -0.1848, -0.2021, -0.2179", \
                        "-0.0623, -0.0798, -0.1106, -0.1337, -0.1615, -0.1787, -0.1962, -0.2135, -0.2293", \
                        "-0.0927, -0.1107, -0.1408, -0.1640, -0.1920, -0.2093, -0.2268, -0.2438, -0.2593");
                }
                fall_constraint ("bulty_vio_8_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.1034, -0.1269, -0.1706, -0.2115, -0.2683, -0.3091, -0.3576, -0.4142, -0.4817", \
                        "-0.0916, -0.1151, -0.1592, -0.2011, -0.2597, -0.3019, -0.3521, -0.4106, -0.4807", \
                        "-0.0791, -0.1034, -0.1466, -0.1892, -0.2509, -0.2945, -0.3462, -0.4085, -0.4813", \
                        "-0.0705, -0.0946, -0.1388, -0.1816, -0.2436, -0.2880, -0.3418, -0.4051, -0.4804", \
                        "-0.0623, -0.0861, -0.1299, -0.1731, -0.2357, -0.2813, -0.3361, -0.4009, -0.4777", \
                        "-0.0565, -0.0807, -0.1239, -0.1667, -0.2305, -0.2766, -0.3320, -0.3985, -0.4774", \
                        "-0.0566, -0.0810, -0.1247, -0.1677, -0.2318, -0.2779, -0.3339, -0.4000, -0.4800", \
                        "-0.0618, -0.0865, -0.1299, -0.1728, -0.2370, -0.2836, -0.3398, -0.4071, -0.4871");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0022679222;
            rise_capacitance : 0.0022558167;
            fall_capacitance : 0.0022800278;
            nextstate_type : "scan_enable";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("bulty_vio_13_11") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.5736013452, 0.6580370065, 0.8660254038, 0.9935066732, 1.1397535285, 1.3075283143, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.7549018242, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1741, 0.1914, 0.2061, 0.2131, 0.2160, 0.2186, 0.2198, 0.2192, 0.2265, 0.2437, 0.2593", \
                        "0.1524, 0.1699, 0.1846, 0.1915, 0.1944, 0.1969, 0.1981, 0.1983, 0.2066, 0.2230, 0.2377", \
                        "0.1436, 0.1611, 0.1759, 0.1825, 0.1854, 0.1880, 0.1892, 0.1888, 0.1978, 0.2142, 0.2276", \
                        "0.1331, 0.1505, 0.1657, 0.1724, 0.1751, 0.1774, 0.1787, 0.1811, 0.1892, 0.2056, 0.2189", \
                        "0.1207, 0.1381, 0.1530, 0.1600, 0.1627, 0.1649, 0.1664, 0.1752, 0.1835, 0.1986, 0.2117", \
                        "0.1084, 0.1257, 0.1403, 0.1471, 0.1499, 0.1523, 0.1641, 0.1720, 0.1800, 0.1950, 0.2079", \
                        "0.1050, 0.1222, 0.1370, 0.1442, 0.1467, 0.1491, 0.1653, 0.1728, 0.1805, 0.1953, 0.2080", \
                        "0.1021, 0.1194, 0.1343, 0.1409, 0.1441, 0.1501, 0.1656, 0.1738, 0.1821, 0.1966, 0.2093", \
                        "0.0973, 0.1146, 0.1294, 0.1364, 0.1424, 0.1551, 0.1707, 0.1783, 0.1859, 0.2003, 0.2122", \
                        "0.0962, 0.1135, 0.1287, 0.1354, 0.1471, 0.1601, 0.1744, 0.1819, 0.1895, 0.2038, 0.2156", \
                        "0.0960, 0.1134, 0.1290, 0.1403, 0.1526, 0.1648, 0.1797, 0.1872, 0.1947, 0.2089, 0.2206", \
                        "0.0972, 0.1145, 0.1295, 0.1477, 0.1598, 0.1718, 0.1866, 0.1944, 0.2012, 0.2153, 0.2269", \
                        "0.0996, 0.1170, 0.1350, 0.1570, 0.1690, 0.1809, 0.1956, 0.2027, 0.2097, 0.2237, 0.2351");
                }
                fall_constraint ("bulty_vio_11_11") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1418, 0.1647, 0.1814, 0.2071, 0.2488, 0.2767, 0.3089, 0.3516, 0.4026, 0.4624, 0.5357", \
                        "0.1208, 0.1432, 0.1599, 0.1857, 0.2276, 0.2556, 0.2879, 0.3307, 0.3818, 0.4422, 0.5130", \
                        "0.1117, 0.1341, 0.1500, 0.1767, 0.2186, 0.2471, 0.2790, 0.3219, 0.3731, 0.4339, 0.5052", \
                        "0.1009, 0.1232, 0.1399, 0.1658, 0.2078, 0.2359, 0.2684, 0.3114, 0.3628, 0.4243, 0.4965", \
                        "0.0877, 0.1109, 0.1270, 0.1535, 0.1954, 0.2235, 0.2560, 0.2999, 0.3515, 0.4126, 0.4861", \
                        "0.0816, 0.1038, 0.1211, 0.1471, 0.1893, 0.2169, 0.2500, 0.2937, 0.3455, 0.4072, 0.4807", \
                        "0.0768, 0.1031, 0.1223, 0.1476, 0.1826, 0.2108, 0.2435, 0.2869, 0.3389, 0.4014, 0.4750", \
                        "0.0800, 0.1064, 0.1254, 0.1505, 0.1840, 0.2051, 0.2375, 0.2811, 0.3329, 0.3955, 0.4691", \
                        "0.0853, 0.1120, 0.1310, 0.1562, 0.1899, 0.2111, 0.2349, 0.2767, 0.3284, 0.3911, 0.4649", \
                        "0.0956, 0.1233, 0.1414, 0.1669, 0.2004, 0.2215, 0.2450, 0.2767, 0.3272, 0.3899, 0.4637", \
                        "0.1125, 0.1394, 0.1584, 0.1836, 0.2171, 0.2382, 0.2618, 0.2931, 0.3309, 0.3927, 0.4673");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("bulty_vio_10_15") {
                    index_1("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.7549018242, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.2401115927, 0.3066187818, 0.3464906873, 0.3915474312, 0.4424632364, 0.5000000000, 0.5736013452, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0500, -0.0700, -0.0839, -0.1026, -0.1127, -0.1244, -0.1305, -0.1363, -0.1424, -0.1481, -0.1549, -0.1575, -0.1566, -0.1524, -0.1434", \
                        "-0.0405, -0.0595, -0.0740, -0.0918, -0.1014, -0.1125, -0.1186, -0.1245, -0.1296, -0.1364, -0.1425, -0.1430, -0.1423, -0.1384, -0.1296", \
                        "-0.0350, -0.0550, -0.0682, -0.0859, -0.0953, -0.1062, -0.1117, -0.1168, -0.1230, -0.1251, -0.1262, -0.1264, -0.1259, -0.1218, -0.1130", \
                        "-0.0343, -0.0541, -0.0668, -0.0849, -0.0940, -0.1044, -0.1100, -0.1116, -0.1132, -0.1139, -0.1152, -0.1159, -0.1148, -0.1115, -0.1019", \
                        "-0.0370, -0.0565, -0.0696, -0.0871, -0.0939, -0.0971, -0.0991, -0.1004, -0.1024, -0.1035, -0.1045, -0.1045, -0.1047, -0.1005, -0.0915", \
                        "-0.0414, -0.0604, -0.0741, -0.0845, -0.0889, -0.0919, -0.0942, -0.0957, -0.0974, -0.0983, -0.0994, -0.0997, -0.0994, -0.0947, -0.0863", \
                        "-0.0445, -0.0645, -0.0739, -0.0824, -0.0865, -0.0899, -0.0915, -0.0934, -0.0947, -0.0962, -0.0975, -0.0978, -0.0972, -0.0928, -0.0842", \
                        "-0.0460, -0.0643, -0.0729, -0.0811, -0.0849, -0.0886, -0.0906, -0.0919, -0.0938, -0.0949, -0.0963, -0.0968, -0.0958, -0.0917, -0.0829", \
                        "-0.0450, -0.0644, -0.0720, -0.0804, -0.0842, -0.0879, -0.0899, -0.0911, -0.0931, -0.0942, -0.0957, -0.0963, -0.0952, -0.0911, -0.0822", \
                        "-0.0489, -0.0680, -0.0757, -0.0842, -0.0880, -0.0918, -0.0939, -0.0952, -0.0972, -0.0984, -0.0994, -0.0994, -0.0996, -0.0954, -0.0864");
                }
                fall_constraint ("bulty_vio_10_13") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.5736013452, 0.6580370065, 0.8660254038, 0.9935066732, 1.1397535285, 1.3075283143, 1.5000000000");
                    values("-0.0807, -0.1045, -0.1474, -0.1851, -0.2055, -0.2303, -0.2453, -0.2614, -0.2988, -0.3202, -0.3437, -0.3693, -0.3975", \
                        "-0.0764, -0.0998, -0.1424, -0.1813, -0.2011, -0.2254, -0.2404, -0.2566, -0.2945, -0.3158, -0.3392, -0.3650, -0.3934", \
                        "-0.0666, -0.0891, -0.1323, -0.1717, -0.1961, -0.2204, -0.2352, -0.2512, -0.2883, -0.3099, -0.3336, -0.3595, -0.3880", \
                        "-0.0496, -0.0721, -0.1144, -0.1553, -0.1807, -0.2120, -0.2302, -0.2463, -0.2841, -0.3052, -0.3283, -0.3541, -0.3826", \
                        "-0.0388, -0.0606, -0.1032, -0.1438, -0.1707, -0.2017, -0.2206, -0.2424, -0.2828, -0.3038, -0.3273, -0.3537, -0.3818", \
                        "-0.0271, -0.0496, -0.0927, -0.1337, -0.1593, -0.1908, -0.2105, -0.2320, -0.2811, -0.3067, -0.3297, -0.3557, -0.3846", \
                        "-0.0215, -0.0449, -0.0875, -0.1278, -0.1546, -0.1855, -0.2048, -0.2270, -0.2763, -0.3050, -0.3342, -0.3599, -0.3881", \
                        "-0.0177, -0.0410, -0.0841, -0.1244, -0.1512, -0.1821, -0.2021, -0.2238, -0.2735, -0.3018, -0.3332, -0.3676, -0.3962", \
                        "-0.0163, -0.0398, -0.0830, -0.1241, -0.1508, -0.1814, -0.2011, -0.2227, -0.2729, -0.3014, -0.3330, -0.3672, -0.4053", \
                        "-0.0197, -0.0433, -0.0867, -0.1281, -0.1539, -0.1857, -0.2047, -0.2275, -0.2774, -0.3060, -0.3377, -0.3720, -0.4102");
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
                    values("0.1679, 0.1753, 0.1924, 0.2349, 0.3438, 0.6272, 1.3698", \
                        "0.1725, 0.1800, 0.1971, 0.2395, 0.3484, 0.6319, 1.3744", \
                        "0.1832, 0.1906, 0.2078, 0.2502, 0.3591, 0.6426, 1.3851", \
                        "0.2037, 0.2112, 0.2283, 0.2707, 0.3796, 0.6630, 1.4056", \
                        "0.2319, 0.2394, 0.2565, 0.2989, 0.4078, 0.6913, 1.4338", \
                        "0.2642, 0.2717, 0.2888, 0.3312, 0.4401, 0.7236, 1.4661", \
                        "0.2864, 0.2938, 0.3109, 0.3533, 0.4623, 0.7458, 1.4883");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0147, 0.0225, 0.0438, 0.1017, 0.2553, 0.6588, 1.7172", \
                        "0.0147, 0.0225, 0.0438, 0.1018, 0.2553, 0.6585, 1.7166", \
                        "0.0147, 0.0225, 0.0438, 0.1018, 0.2553, 0.6587, 1.7169", \
                        "0.0147, 0.0225, 0.0438, 0.1017, 0.2553, 0.6586, 1.7172", \
                        "0.0147, 0.0225, 0.0438, 0.1017, 0.2553, 0.6588, 1.7167", \
                        "0.0147, 0.0225, 0.0438, 0.1017, 0.2553, 0.6585, 1.7166", \
                        "0.0148, 0.0226, 0.0438, 0.1017, 0.2553, 0.6587, 1.7168");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.1501, 0.1556, 0.1661, 0.1872, 0.2355, 0.3591, 0.6808", \
                        "0.1547, 0.1602, 0.1707, 0.1918, 0.2402, 0.3638, 0.6856", \
                        "0.1655, 0.1710, 0.1815, 0.2026, 0.2510, 0.3746, 0.6967", \
                        "0.1853, 0.1908, 0.2013, 0.2224, 0.2707, 0.3943, 0.7170", \
                        "0.2115, 0.2170, 0.2276, 0.2487, 0.2970, 0.4206, 0.7439", \
                        "0.2403, 0.2458, 0.2564, 0.2775, 0.3258, 0.4494, 0.7732", \
                        "0.2539, 0.2594, 0.2699, 0.2910, 0.3394, 0.4630, 0.7869");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0108, 0.0145, 0.0232, 0.0453, 0.1047, 0.2662, 0.6921", \
                        "0.0108, 0.0145, 0.0232, 0.0453, 0.1047, 0.2662, 0.6921", \
                        "0.0108, 0.0145, 0.0232, 0.0453, 0.1047, 0.2662, 0.6922", \
                        "0.0108, 0.0145, 0.0232, 0.0453, 0.1047, 0.2662, 0.6921", \
                        "0.0108, 0.0145, 0.0232, 0.0453, 0.1047, 0.2662, 0.6922", \
                        "0.0108, 0.0145, 0.0232, 0.0453, 0.1047, 0.2662, 0.6922", \
                        "0.0108, 0.0145, 0.0233, 0.0453, 0.1048, 0.2662, 0.6922");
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
