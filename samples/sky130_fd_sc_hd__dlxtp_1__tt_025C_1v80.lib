library ("bulty_sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80") {
    comment : "bulty: sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80, ngspice on Magic extraction with parasitic C";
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
            capacitance : 0.0019218472;
            rise_capacitance : 0.0020371333;
            fall_capacitance : 0.0018065611;
        }
        pin ("GATE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.0018239694;
            rise_capacitance : 0.0019468833;
            fall_capacitance : 0.0017010556;
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("bulty_constraint_8") {
                    index_1("0.0100000000, 0.0707106781, 0.0930089160, 0.1041580350, 0.1153071539, 0.1880301547, 0.5000000000, 1.5000000000");
                    values("0.1719, 0.1723, 0.1743, 0.1755, 0.1922, 0.3134, 0.8333, 2.5000");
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
                    values("0.3105, 0.3177, 0.3347, 0.3767, 0.4846, 0.7639, 1.4927", \
                        "0.3149, 0.3221, 0.3392, 0.3812, 0.4889, 0.7683, 1.4971", \
                        "0.3252, 0.3324, 0.3494, 0.3914, 0.4992, 0.7786, 1.5073", \
                        "0.3439, 0.3512, 0.3682, 0.4102, 0.5180, 0.7974, 1.5261", \
                        "0.3683, 0.3755, 0.3926, 0.4346, 0.5423, 0.8217, 1.5505", \
                        "0.3930, 0.4002, 0.4172, 0.4592, 0.5670, 0.8463, 1.5752", \
                        "0.4009, 0.4081, 0.4251, 0.4671, 0.5749, 0.8542, 1.5831");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0257, 0.0331, 0.0535, 0.1102, 0.2613, 0.6580, 1.6966", \
                        "0.0257, 0.0331, 0.0536, 0.1102, 0.2614, 0.6580, 1.6966", \
                        "0.0257, 0.0331, 0.0535, 0.1101, 0.2614, 0.6580, 1.6967", \
                        "0.0257, 0.0331, 0.0535, 0.1102, 0.2613, 0.6581, 1.6966", \
                        "0.0257, 0.0331, 0.0535, 0.1101, 0.2614, 0.6581, 1.6966", \
                        "0.0257, 0.0331, 0.0535, 0.1101, 0.2614, 0.6581, 1.6966", \
                        "0.0257, 0.0331, 0.0535, 0.1101, 0.2613, 0.6582, 1.6968");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.2108, 0.2160, 0.2269, 0.2493, 0.2984, 0.4196, 0.7310", \
                        "0.2156, 0.2208, 0.2317, 0.2541, 0.3032, 0.4245, 0.7362", \
                        "0.2286, 0.2338, 0.2447, 0.2670, 0.3161, 0.4376, 0.7501", \
                        "0.2604, 0.2656, 0.2765, 0.2988, 0.3479, 0.4697, 0.7837", \
                        "0.3230, 0.3282, 0.3391, 0.3614, 0.4105, 0.5325, 0.8487", \
                        "0.4251, 0.4303, 0.4412, 0.4634, 0.5126, 0.6346, 0.9523", \
                        "0.5924, 0.5976, 0.6085, 0.6308, 0.6799, 0.8019, 1.1199");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0175, 0.0212, 0.0300, 0.0517, 0.1092, 0.2665, 0.6843", \
                        "0.0175, 0.0212, 0.0300, 0.0517, 0.1092, 0.2665, 0.6843", \
                        "0.0175, 0.0212, 0.0300, 0.0517, 0.1092, 0.2665, 0.6843", \
                        "0.0175, 0.0212, 0.0300, 0.0517, 0.1092, 0.2665, 0.6843", \
                        "0.0175, 0.0212, 0.0300, 0.0517, 0.1092, 0.2665, 0.6843", \
                        "0.0175, 0.0213, 0.0301, 0.0517, 0.1092, 0.2665, 0.6843", \
                        "0.0176, 0.0213, 0.0301, 0.0518, 0.1092, 0.2665, 0.6842");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.2837, 0.2910, 0.3080, 0.3500, 0.4579, 0.7372, 1.4660", \
                        "0.2884, 0.2956, 0.3127, 0.3547, 0.4625, 0.7419, 1.4707", \
                        "0.2989, 0.3062, 0.3232, 0.3653, 0.4731, 0.7524, 1.4813", \
                        "0.3217, 0.3290, 0.3461, 0.3881, 0.4959, 0.7751, 1.5042", \
                        "0.3579, 0.3652, 0.3823, 0.4243, 0.5321, 0.8114, 1.5401", \
                        "0.4047, 0.4120, 0.4290, 0.4711, 0.5788, 0.8582, 1.5869", \
                        "0.4533, 0.4606, 0.4777, 0.5197, 0.6274, 0.9068, 1.6355");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0257, 0.0332, 0.0536, 0.1101, 0.2613, 0.6581, 1.6968", \
                        "0.0257, 0.0332, 0.0536, 0.1101, 0.2613, 0.6581, 1.6969", \
                        "0.0258, 0.0332, 0.0536, 0.1101, 0.2614, 0.6581, 1.6969", \
                        "0.0257, 0.0332, 0.0536, 0.1101, 0.2614, 0.6580, 1.6970", \
                        "0.0257, 0.0332, 0.0536, 0.1101, 0.2614, 0.6581, 1.6963", \
                        "0.0258, 0.0332, 0.0536, 0.1101, 0.2613, 0.6581, 1.6963", \
                        "0.0258, 0.0332, 0.0537, 0.1101, 0.2614, 0.6578, 1.6960");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.2593, 0.2645, 0.2754, 0.2977, 0.3468, 0.4688, 0.7843", \
                        "0.2639, 0.2691, 0.2801, 0.3024, 0.3515, 0.4734, 0.7891", \
                        "0.2747, 0.2799, 0.2908, 0.3131, 0.3622, 0.4842, 0.8002", \
                        "0.2980, 0.3033, 0.3142, 0.3365, 0.3856, 0.5076, 0.8241", \
                        "0.3336, 0.3388, 0.3498, 0.3721, 0.4212, 0.5432, 0.8604", \
                        "0.3781, 0.3833, 0.3943, 0.4166, 0.4657, 0.5877, 0.9054", \
                        "0.4188, 0.4240, 0.4349, 0.4572, 0.5063, 0.6283, 0.9462");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0178, 0.0215, 0.0302, 0.0518, 0.1092, 0.2665, 0.6843", \
                        "0.0178, 0.0215, 0.0302, 0.0518, 0.1092, 0.2665, 0.6843", \
                        "0.0178, 0.0215, 0.0302, 0.0518, 0.1092, 0.2665, 0.6843", \
                        "0.0178, 0.0215, 0.0302, 0.0518, 0.1092, 0.2665, 0.6843", \
                        "0.0178, 0.0215, 0.0302, 0.0518, 0.1092, 0.2665, 0.6843", \
                        "0.0178, 0.0215, 0.0302, 0.0518, 0.1092, 0.2665, 0.6843", \
                        "0.0178, 0.0215, 0.0302, 0.0518, 0.1092, 0.2665, 0.6843");
                }
            }
        }
    }
}
