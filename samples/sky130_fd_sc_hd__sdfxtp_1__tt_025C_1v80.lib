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
    lu_table_template ("bulty_constraint_6") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("bulty_constraint_8") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("bulty_vio_9_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("bulty_vio_10_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("bulty_vio_8_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("bulty_vio_8_10") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("bulty_vio_10_10") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("bulty_vio_12_11") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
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
    lu_table_template ("bulty_vio_11_15") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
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
        cell_leakage_power : 0.0165566675;
        leakage_power () {
            value : 0.0168669378;
            when : "!CLK&!D&!SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0128380734;
            when : "!CLK&!D&!SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0194204322;
            when : "!CLK&!D&!SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0154068462;
            when : "!CLK&!D&!SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0168990138;
            when : "!CLK&!D&SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0128685834;
            when : "!CLK&!D&SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0173272554;
            when : "!CLK&!D&SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0130902858;
            when : "!CLK&!D&SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0196229124;
            when : "!CLK&D&!SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0153877032;
            when : "!CLK&D&!SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0194801346;
            when : "!CLK&D&!SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0154486962;
            when : "!CLK&D&!SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0196206282;
            when : "!CLK&D&SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0153847746;
            when : "!CLK&D&SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0197372268;
            when : "!CLK&D&SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0155001420;
            when : "!CLK&D&SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0127254042;
            when : "CLK&!D&!SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0105134400;
            when : "CLK&!D&!SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0152751510;
            when : "CLK&!D&!SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0130436370;
            when : "CLK&!D&!SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0127537452;
            when : "CLK&!D&SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0105438870;
            when : "CLK&!D&SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0196366140;
            when : "CLK&!D&SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0172360404;
            when : "CLK&!D&SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0219395538;
            when : "CLK&D&!SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0195621822;
            when : "CLK&D&!SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0153344322;
            when : "CLK&D&!SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0131371344;
            when : "CLK&D&!SCD&SCE&Q";
        }
        leakage_power () {
            value : 0.0219327444;
            when : "CLK&D&SCD&!SCE&!Q";
        }
        leakage_power () {
            value : 0.0195594822;
            when : "CLK&D&SCD&!SCE&Q";
        }
        leakage_power () {
            value : 0.0220456746;
            when : "CLK&D&SCD&SCE&!Q";
        }
        leakage_power () {
            value : 0.0196745904;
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
            capacitance : 0.0013311028;
            rise_capacitance : 0.0013307111;
            fall_capacitance : 0.0013314944;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("bulty_constraint_6") {
                    index_1("0.0100000000, 0.0403553391, 0.0555330086, 0.0707106781, 0.5000000000, 1.5000000000");
                    values("0.0919, 0.0924, 0.0937, 0.1179, 0.8333, 2.5000");
                }
                fall_constraint ("bulty_constraint_8") {
                    index_1("0.0100000000, 0.0403553391, 0.0707106781, 0.0930089160, 0.1153071539, 0.1880301547, 0.5000000000, 1.5000000000");
                    values("0.1309, 0.1342, 0.1445, 0.1563, 0.1922, 0.3134, 0.8333, 2.5000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0013303444;
            rise_capacitance : 0.0013314167;
            fall_capacitance : 0.0013292722;
            nextstate_type : "data";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("bulty_vio_9_9") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.0666, 0.0870, 0.1195, 0.1425, 0.1698, 0.1847, 0.1988, 0.2115, 0.2206", \
                        "0.0601, 0.0800, 0.1134, 0.1367, 0.1632, 0.1782, 0.1925, 0.2048, 0.2146", \
                        "0.0493, 0.0694, 0.1013, 0.1233, 0.1496, 0.1644, 0.1788, 0.1908, 0.1996", \
                        "0.0443, 0.0646, 0.0948, 0.1164, 0.1414, 0.1554, 0.1692, 0.1812, 0.1902", \
                        "0.0403, 0.0601, 0.0898, 0.1105, 0.1336, 0.1471, 0.1602, 0.1718, 0.1806", \
                        "0.0373, 0.0573, 0.0864, 0.1056, 0.1282, 0.1413, 0.1536, 0.1649, 0.1723", \
                        "0.0379, 0.0581, 0.0860, 0.1047, 0.1257, 0.1381, 0.1504, 0.1613, 0.1682", \
                        "0.0468, 0.0663, 0.0942, 0.1125, 0.1328, 0.1443, 0.1556, 0.1649, 0.1720", \
                        "0.0738, 0.0936, 0.1210, 0.1381, 0.1571, 0.1683, 0.1792, 0.1885, 0.1948");
                }
                fall_constraint ("bulty_vio_10_10") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1327, 0.1534, 0.2013, 0.2499, 0.2820, 0.3180, 0.3648, 0.4204, 0.4877, 0.5701", \
                        "0.1259, 0.1464, 0.1942, 0.2430, 0.2751, 0.3108, 0.3581, 0.4136, 0.4794, 0.5599", \
                        "0.1113, 0.1321, 0.1803, 0.2291, 0.2611, 0.2973, 0.3444, 0.3996, 0.4648, 0.5414", \
                        "0.1021, 0.1228, 0.1713, 0.2204, 0.2513, 0.2878, 0.3347, 0.3912, 0.4567, 0.5327", \
                        "0.0916, 0.1118, 0.1605, 0.2093, 0.2409, 0.2767, 0.3242, 0.3803, 0.4463, 0.5232", \
                        "0.0791, 0.0994, 0.1479, 0.1975, 0.2282, 0.2639, 0.3120, 0.3679, 0.4347, 0.5122", \
                        "0.0659, 0.0867, 0.1352, 0.1837, 0.2148, 0.2507, 0.2983, 0.3552, 0.4220, 0.5004", \
                        "0.0553, 0.0763, 0.1245, 0.1724, 0.2041, 0.2392, 0.2869, 0.3435, 0.4103, 0.4894", \
                        "0.0534, 0.0744, 0.1239, 0.1715, 0.2021, 0.2379, 0.2849, 0.3409, 0.4083, 0.4878", \
                        "0.0567, 0.0786, 0.1275, 0.1743, 0.2053, 0.2407, 0.2873, 0.3440, 0.4113, 0.4907");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("bulty_vio_8_10") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0429, -0.0627, -0.0760, -0.0926, -0.1118, -0.1319, -0.1431, -0.1516, -0.1578, -0.1597", \
                        "-0.0388, -0.0586, -0.0723, -0.0886, -0.1072, -0.1276, -0.1378, -0.1476, -0.1540, -0.1555", \
                        "-0.0333, -0.0532, -0.0660, -0.0817, -0.1005, -0.1199, -0.1309, -0.1408, -0.1475, -0.1499", \
                        "-0.0281, -0.0477, -0.0604, -0.0757, -0.0933, -0.1127, -0.1240, -0.1336, -0.1414, -0.1443", \
                        "-0.0267, -0.0466, -0.0587, -0.0744, -0.0918, -0.1110, -0.1216, -0.1313, -0.1389, -0.1430", \
                        "-0.0298, -0.0487, -0.0612, -0.0763, -0.0933, -0.1120, -0.1230, -0.1328, -0.1400, -0.1449", \
                        "-0.0418, -0.0604, -0.0727, -0.0876, -0.1044, -0.1225, -0.1333, -0.1429, -0.1508, -0.1549", \
                        "-0.0721, -0.0908, -0.1031, -0.1179, -0.1345, -0.1523, -0.1623, -0.1719, -0.1790, -0.1838");
                }
                fall_constraint ("bulty_vio_10_10") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0747, -0.0950, -0.1437, -0.1885, -0.2160, -0.2466, -0.2870, -0.3338, -0.3878, -0.4507", \
                        "-0.0590, -0.0797, -0.1288, -0.1744, -0.2023, -0.2356, -0.2777, -0.3269, -0.3837, -0.4504", \
                        "-0.0509, -0.0710, -0.1202, -0.1673, -0.1958, -0.2288, -0.2723, -0.3225, -0.3817, -0.4500", \
                        "-0.0416, -0.0621, -0.1114, -0.1578, -0.1867, -0.2203, -0.2634, -0.3155, -0.3758, -0.4468", \
                        "-0.0302, -0.0506, -0.0999, -0.1469, -0.1752, -0.2090, -0.2535, -0.3058, -0.3672, -0.4400", \
                        "-0.0190, -0.0391, -0.0883, -0.1350, -0.1636, -0.1979, -0.2427, -0.2952, -0.3584, -0.4316", \
                        "-0.0135, -0.0342, -0.0826, -0.1295, -0.1588, -0.1916, -0.2366, -0.2904, -0.3526, -0.4278", \
                        "-0.0085, -0.0300, -0.0797, -0.1258, -0.1541, -0.1879, -0.2332, -0.2864, -0.3497, -0.4250", \
                        "-0.0073, -0.0291, -0.0785, -0.1248, -0.1536, -0.1870, -0.2315, -0.2854, -0.3496, -0.4248", \
                        "-0.0103, -0.0326, -0.0815, -0.1279, -0.1564, -0.1904, -0.2349, -0.2888, -0.3529, -0.4292");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0011577417;
            rise_capacitance : 0.0011662278;
            fall_capacitance : 0.0011492556;
            nextstate_type : "scan_in";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("bulty_vio_9_9") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.0883, 0.1058, 0.1377, 0.1634, 0.1951, 0.2146, 0.2354, 0.2556, 0.2747", \
                        "0.0813, 0.0993, 0.1313, 0.1564, 0.1889, 0.2080, 0.2290, 0.2494, 0.2682", \
                        "0.0704, 0.0881, 0.1195, 0.1448, 0.1763, 0.1957, 0.2164, 0.2365, 0.2553", \
                        "0.0649, 0.0832, 0.1139, 0.1389, 0.1691, 0.1883, 0.2085, 0.2287, 0.2470", \
                        "0.0610, 0.0790, 0.1096, 0.1345, 0.1640, 0.1830, 0.2026, 0.2220, 0.2393", \
                        "0.0582, 0.0764, 0.1069, 0.1313, 0.1608, 0.1789, 0.1984, 0.2173, 0.2350", \
                        "0.0596, 0.0772, 0.1074, 0.1316, 0.1608, 0.1788, 0.1976, 0.2169, 0.2338", \
                        "0.0679, 0.0857, 0.1164, 0.1407, 0.1696, 0.1875, 0.2059, 0.2237, 0.2408", \
                        "0.0953, 0.1131, 0.1434, 0.1675, 0.1957, 0.2138, 0.2317, 0.2498, 0.2666");
                }
                fall_constraint ("bulty_vio_10_9") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1786, 0.2028, 0.2461, 0.2887, 0.3532, 0.3988, 0.4541, 0.5205, 0.6036", \
                        "0.1715, 0.1958, 0.2393, 0.2818, 0.3456, 0.3915, 0.4470, 0.5125, 0.5936", \
                        "0.1562, 0.1804, 0.2236, 0.2664, 0.3306, 0.3768, 0.4321, 0.4973, 0.5750", \
                        "0.1476, 0.1714, 0.2154, 0.2578, 0.3224, 0.3688, 0.4240, 0.4899, 0.5679", \
                        "0.1383, 0.1621, 0.2057, 0.2485, 0.3134, 0.3601, 0.4159, 0.4824, 0.5614", \
                        "0.1276, 0.1519, 0.1951, 0.2389, 0.3033, 0.3508, 0.4068, 0.4738, 0.5543", \
                        "0.1165, 0.1401, 0.1840, 0.2272, 0.2930, 0.3405, 0.3976, 0.4657, 0.5459", \
                        "0.1069, 0.1313, 0.1750, 0.2186, 0.2840, 0.3327, 0.3900, 0.4586, 0.5407", \
                        "0.1068, 0.1311, 0.1749, 0.2182, 0.2843, 0.3317, 0.3897, 0.4587, 0.5411", \
                        "0.1116, 0.1360, 0.1797, 0.2233, 0.2883, 0.3367, 0.3946, 0.4634, 0.5464");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("bulty_vio_8_9") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0631, -0.0813, -0.1117, -0.1349, -0.1635, -0.1811, -0.1979, -0.2142, -0.2275", \
                        "-0.0590, -0.0770, -0.1075, -0.1309, -0.1598, -0.1768, -0.1935, -0.2104, -0.2239", \
                        "-0.0535, -0.0712, -0.1018, -0.1250, -0.1538, -0.1710, -0.1889, -0.2058, -0.2198", \
                        "-0.0485, -0.0660, -0.0963, -0.1196, -0.1484, -0.1659, -0.1836, -0.2004, -0.2158", \
                        "-0.0478, -0.0647, -0.0960, -0.1188, -0.1469, -0.1643, -0.1821, -0.2000, -0.2156", \
                        "-0.0506, -0.0679, -0.0982, -0.1213, -0.1497, -0.1669, -0.1850, -0.2019, -0.2179", \
                        "-0.0625, -0.0793, -0.1106, -0.1335, -0.1617, -0.1788, -0.1966, -0.2136, -0.2296", \
                        "-0.0927, -0.1108, -0.1410, -0.1639, -0.1920, -0.2091, -0.2269, -0.2436, -0.2593");
                }
                fall_constraint ("bulty_vio_8_9") {
                    index_1("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.1034, -0.1274, -0.1709, -0.2114, -0.2683, -0.3098, -0.3581, -0.4150, -0.4817", \
                        "-0.0918, -0.1154, -0.1592, -0.2010, -0.2600, -0.3016, -0.3517, -0.4107, -0.4802", \
                        "-0.0795, -0.1031, -0.1472, -0.1900, -0.2506, -0.2950, -0.3464, -0.4088, -0.4817", \
                        "-0.0702, -0.0945, -0.1385, -0.1812, -0.2439, -0.2880, -0.3415, -0.4048, -0.4803", \
                        "-0.0623, -0.0858, -0.1295, -0.1726, -0.2357, -0.2818, -0.3362, -0.4010, -0.4782", \
                        "-0.0561, -0.0800, -0.1239, -0.1672, -0.2306, -0.2763, -0.3318, -0.3981, -0.4772", \
                        "-0.0562, -0.0807, -0.1249, -0.1682, -0.2316, -0.2775, -0.3333, -0.4004, -0.4804", \
                        "-0.0610, -0.0863, -0.1304, -0.1731, -0.2375, -0.2837, -0.3399, -0.4069, -0.4871");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0022674111;
            rise_capacitance : 0.0022499944;
            fall_capacitance : 0.0022848278;
            nextstate_type : "scan_enable";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("bulty_vio_12_11") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.5736013452, 0.6580370065, 0.8660254038, 0.9935066732, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.7549018242, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1741, 0.1911, 0.2059, 0.2133, 0.2160, 0.2186, 0.2193, 0.2194, 0.2264, 0.2435, 0.2593", \
                        "0.1529, 0.1701, 0.1845, 0.1917, 0.1945, 0.1972, 0.1979, 0.1978, 0.2063, 0.2232, 0.2376", \
                        "0.1434, 0.1612, 0.1757, 0.1830, 0.1856, 0.1879, 0.1889, 0.1890, 0.1975, 0.2144, 0.2281", \
                        "0.1331, 0.1503, 0.1652, 0.1719, 0.1747, 0.1771, 0.1783, 0.1808, 0.1898, 0.2055, 0.2188", \
                        "0.1208, 0.1384, 0.1532, 0.1599, 0.1627, 0.1648, 0.1668, 0.1751, 0.1832, 0.1990, 0.2125", \
                        "0.1084, 0.1258, 0.1399, 0.1471, 0.1499, 0.1523, 0.1645, 0.1721, 0.1808, 0.1959, 0.2079", \
                        "0.1050, 0.1220, 0.1368, 0.1439, 0.1465, 0.1491, 0.1647, 0.1726, 0.1809, 0.1958, 0.2078", \
                        "0.1016, 0.1189, 0.1342, 0.1407, 0.1436, 0.1502, 0.1661, 0.1736, 0.1815, 0.1961, 0.2087", \
                        "0.0973, 0.1151, 0.1299, 0.1370, 0.1421, 0.1552, 0.1703, 0.1780, 0.1860, 0.2004, 0.2124", \
                        "0.0966, 0.1138, 0.1283, 0.1353, 0.1470, 0.1593, 0.1750, 0.1825, 0.1896, 0.2035, 0.2159", \
                        "0.0961, 0.1134, 0.1286, 0.1407, 0.1526, 0.1650, 0.1795, 0.1873, 0.1946, 0.2086, 0.2208", \
                        "0.0996, 0.1175, 0.1350, 0.1567, 0.1683, 0.1809, 0.1953, 0.2027, 0.2100, 0.2234, 0.2351");
                }
                fall_constraint ("bulty_vio_11_11") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1418, 0.1645, 0.1806, 0.2072, 0.2491, 0.2771, 0.3089, 0.3519, 0.4024, 0.4628, 0.5357", \
                        "0.1208, 0.1436, 0.1593, 0.1859, 0.2283, 0.2559, 0.2877, 0.3309, 0.3814, 0.4420, 0.5132", \
                        "0.1116, 0.1343, 0.1501, 0.1772, 0.2187, 0.2468, 0.2789, 0.3219, 0.3732, 0.4340, 0.5057", \
                        "0.1007, 0.1230, 0.1397, 0.1660, 0.2085, 0.2361, 0.2683, 0.3119, 0.3628, 0.4244, 0.4972", \
                        "0.0880, 0.1106, 0.1272, 0.1541, 0.1955, 0.2234, 0.2564, 0.2999, 0.3513, 0.4130, 0.4867", \
                        "0.0815, 0.1046, 0.1216, 0.1469, 0.1891, 0.2172, 0.2500, 0.2933, 0.3454, 0.4067, 0.4805", \
                        "0.0768, 0.1038, 0.1226, 0.1473, 0.1826, 0.2106, 0.2435, 0.2876, 0.3392, 0.4010, 0.4750", \
                        "0.0789, 0.1060, 0.1252, 0.1506, 0.1840, 0.2047, 0.2375, 0.2815, 0.3336, 0.3951, 0.4691", \
                        "0.0853, 0.1119, 0.1313, 0.1561, 0.1897, 0.2109, 0.2352, 0.2766, 0.3293, 0.3907, 0.4653", \
                        "0.0954, 0.1230, 0.1412, 0.1671, 0.2007, 0.2211, 0.2452, 0.2771, 0.3271, 0.3896, 0.4640", \
                        "0.1125, 0.1396, 0.1577, 0.1834, 0.2174, 0.2377, 0.2618, 0.2935, 0.3313, 0.3928, 0.4673");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("bulty_vio_10_15") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.2401115927, 0.3066187818, 0.3464906873, 0.3915474312, 0.4424632364, 0.5000000000, 0.5736013452, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0500, -0.0701, -0.0844, -0.1024, -0.1129, -0.1241, -0.1305, -0.1356, -0.1415, -0.1481, -0.1545, -0.1576, -0.1567, -0.1529, -0.1434", \
                        "-0.0453, -0.0654, -0.0798, -0.0980, -0.1084, -0.1193, -0.1251, -0.1317, -0.1369, -0.1429, -0.1505, -0.1533, -0.1518, -0.1481, -0.1386", \
                        "-0.0404, -0.0600, -0.0741, -0.0918, -0.1016, -0.1129, -0.1182, -0.1241, -0.1297, -0.1361, -0.1429, -0.1431, -0.1425, -0.1380, -0.1297", \
                        "-0.0352, -0.0548, -0.0685, -0.0856, -0.0954, -0.1057, -0.1110, -0.1170, -0.1229, -0.1252, -0.1259, -0.1266, -0.1257, -0.1216, -0.1128", \
                        "-0.0344, -0.0533, -0.0670, -0.0841, -0.0940, -0.1044, -0.1097, -0.1114, -0.1127, -0.1142, -0.1149, -0.1157, -0.1151, -0.1107, -0.1019", \
                        "-0.0370, -0.0563, -0.0699, -0.0869, -0.0936, -0.0975, -0.0992, -0.1011, -0.1023, -0.1035, -0.1043, -0.1051, -0.1049, -0.1001, -0.0915", \
                        "-0.0408, -0.0611, -0.0744, -0.0845, -0.0890, -0.0924, -0.0942, -0.0962, -0.0975, -0.0989, -0.0997, -0.0997, -0.0996, -0.0956, -0.0864", \
                        "-0.0456, -0.0651, -0.0723, -0.0813, -0.0845, -0.0886, -0.0904, -0.0925, -0.0937, -0.0951, -0.0961, -0.0971, -0.0963, -0.0921, -0.0832", \
                        "-0.0451, -0.0642, -0.0723, -0.0802, -0.0843, -0.0884, -0.0897, -0.0911, -0.0927, -0.0945, -0.0952, -0.0959, -0.0954, -0.0909, -0.0826", \
                        "-0.0489, -0.0676, -0.0758, -0.0840, -0.0883, -0.0915, -0.0934, -0.0955, -0.0969, -0.0984, -0.0992, -0.1002, -0.0990, -0.0956, -0.0864");
                }
                fall_constraint ("bulty_vio_11_15") {
                    index_1("0.0100000000, 0.0265914795, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1880301547, 0.3066187818, 0.3915474312, 0.4424632364, 0.5000000000, 0.5736013452, 0.6580370065, 0.7549018242, 0.8660254038, 0.9935066732, 1.1397535285, 1.3075283143, 1.5000000000");
                    values("-0.0807, -0.1050, -0.1473, -0.1853, -0.2061, -0.2175, -0.2303, -0.2448, -0.2614, -0.2788, -0.2988, -0.3206, -0.3434, -0.3696, -0.3975", \
                        "-0.0759, -0.0997, -0.1426, -0.1806, -0.2018, -0.2129, -0.2254, -0.2402, -0.2571, -0.2753, -0.2941, -0.3153, -0.3397, -0.3650, -0.3939", \
                        "-0.0668, -0.0893, -0.1322, -0.1720, -0.1964, -0.2073, -0.2197, -0.2345, -0.2515, -0.2689, -0.2888, -0.3097, -0.3336, -0.3589, -0.3879", \
                        "-0.0592, -0.0808, -0.1237, -0.1645, -0.1902, -0.2046, -0.2167, -0.2320, -0.2485, -0.2669, -0.2858, -0.3077, -0.3307, -0.3570, -0.3849", \
                        "-0.0495, -0.0721, -0.1150, -0.1553, -0.1811, -0.1955, -0.2118, -0.2298, -0.2462, -0.2645, -0.2834, -0.3054, -0.3286, -0.3538, -0.3827", \
                        "-0.0382, -0.0610, -0.1038, -0.1445, -0.1703, -0.1848, -0.2010, -0.2210, -0.2418, -0.2636, -0.2827, -0.3044, -0.3273, -0.3535, -0.3814", \
                        "-0.0271, -0.0501, -0.0928, -0.1335, -0.1597, -0.1743, -0.1908, -0.2100, -0.2320, -0.2562, -0.2817, -0.3071, -0.3304, -0.3556, -0.3846", \
                        "-0.0211, -0.0440, -0.0873, -0.1282, -0.1544, -0.1691, -0.1856, -0.2057, -0.2266, -0.2508, -0.2765, -0.3054, -0.3344, -0.3606, -0.3885", \
                        "-0.0179, -0.0405, -0.0836, -0.1246, -0.1510, -0.1657, -0.1824, -0.2018, -0.2240, -0.2474, -0.2742, -0.3017, -0.3333, -0.3674, -0.3959", \
                        "-0.0160, -0.0396, -0.0832, -0.1242, -0.1505, -0.1652, -0.1818, -0.2012, -0.2234, -0.2468, -0.2735, -0.3016, -0.3337, -0.3672, -0.4056", \
                        "-0.0197, -0.0431, -0.0863, -0.1276, -0.1541, -0.1689, -0.1857, -0.2050, -0.2272, -0.2506, -0.2773, -0.3057, -0.3382, -0.3727, -0.4102");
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
                    values("0.1679, 0.1753, 0.1924, 0.2349, 0.3438, 0.6272, 1.3695", \
                        "0.1725, 0.1800, 0.1971, 0.2395, 0.3484, 0.6318, 1.3741", \
                        "0.1832, 0.1906, 0.2078, 0.2501, 0.3591, 0.6425, 1.3848", \
                        "0.2037, 0.2111, 0.2282, 0.2707, 0.3796, 0.6630, 1.4052", \
                        "0.2319, 0.2393, 0.2565, 0.2988, 0.4078, 0.6912, 1.4335", \
                        "0.2643, 0.2717, 0.2888, 0.3313, 0.4402, 0.7235, 1.4658", \
                        "0.2864, 0.2939, 0.3110, 0.3535, 0.4623, 0.7457, 1.4880");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0149, 0.0226, 0.0439, 0.1019, 0.2553, 0.6582, 1.7159", \
                        "0.0149, 0.0226, 0.0439, 0.1018, 0.2554, 0.6583, 1.7160", \
                        "0.0148, 0.0226, 0.0438, 0.1019, 0.2554, 0.6583, 1.7160", \
                        "0.0148, 0.0225, 0.0439, 0.1019, 0.2553, 0.6582, 1.7160", \
                        "0.0148, 0.0226, 0.0439, 0.1019, 0.2554, 0.6583, 1.7160", \
                        "0.0149, 0.0226, 0.0438, 0.1018, 0.2552, 0.6583, 1.7159", \
                        "0.0149, 0.0227, 0.0439, 0.1017, 0.2554, 0.6583, 1.7160");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.1501, 0.1556, 0.1661, 0.1873, 0.2356, 0.3592, 0.6807", \
                        "0.1547, 0.1602, 0.1708, 0.1919, 0.2402, 0.3638, 0.6855", \
                        "0.1655, 0.1710, 0.1815, 0.2026, 0.2510, 0.3746, 0.6966", \
                        "0.1852, 0.1907, 0.2013, 0.2224, 0.2707, 0.3944, 0.7169", \
                        "0.2115, 0.2170, 0.2276, 0.2487, 0.2970, 0.4206, 0.7439", \
                        "0.2403, 0.2458, 0.2564, 0.2775, 0.3258, 0.4494, 0.7732", \
                        "0.2538, 0.2594, 0.2699, 0.2910, 0.3394, 0.4630, 0.7868");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0108, 0.0145, 0.0233, 0.0453, 0.1048, 0.2662, 0.6921", \
                        "0.0108, 0.0145, 0.0233, 0.0453, 0.1048, 0.2662, 0.6922", \
                        "0.0108, 0.0145, 0.0233, 0.0453, 0.1048, 0.2662, 0.6921", \
                        "0.0108, 0.0145, 0.0233, 0.0453, 0.1048, 0.2663, 0.6922", \
                        "0.0108, 0.0145, 0.0233, 0.0453, 0.1048, 0.2662, 0.6921", \
                        "0.0108, 0.0145, 0.0233, 0.0453, 0.1048, 0.2662, 0.6922", \
                        "0.0108, 0.0145, 0.0233, 0.0453, 0.1048, 0.2663, 0.6922");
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
