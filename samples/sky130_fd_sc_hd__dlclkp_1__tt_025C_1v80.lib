library ("bulty_sky130_fd_sc_hd__dlclkp_1__tt_025C_1v80") {
    comment : "bulty: sky130_fd_sc_hd__dlclkp_1 at tt_025C_1v80, ngspice on Magic extraction with parasitic C";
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
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        clock_gating_integrated_cell : "latch_posedge";
        area : 17.5168000000;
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
            capacitance : 0.0042293667;
            rise_capacitance : 0.0043696444;
            fall_capacitance : 0.0040890889;
        }
        pin ("GATE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock_gate_enable_pin : "true";
            clock : "false";
            capacitance : 0.0017766028;
            rise_capacitance : 0.0018222556;
            fall_capacitance : 0.0017309500;
        }
        pin ("GCLK") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock_gate_out_pin : "true";
            state_function : "CLK&M0";
            max_capacitance : 0.1529030000;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0930, 0.1009, 0.1190, 0.1611, 0.2652, 0.5325, 1.2247", \
                        "0.0970, 0.1049, 0.1230, 0.1652, 0.2693, 0.5366, 1.2287", \
                        "0.1052, 0.1131, 0.1312, 0.1733, 0.2775, 0.5447, 1.2370", \
                        "0.1235, 0.1314, 0.1494, 0.1914, 0.2956, 0.5631, 1.2552", \
                        "0.1558, 0.1642, 0.1829, 0.2254, 0.3299, 0.5975, 1.2900", \
                        "0.1987, 0.2081, 0.2283, 0.2718, 0.3766, 0.6449, 1.3374", \
                        "0.2343, 0.2465, 0.2708, 0.3178, 0.4231, 0.6910, 1.3844");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0281, 0.0360, 0.0563, 0.1104, 0.2555, 0.6354, 1.6220", \
                        "0.0281, 0.0360, 0.0563, 0.1104, 0.2554, 0.6354, 1.6220", \
                        "0.0281, 0.0360, 0.0563, 0.1104, 0.2555, 0.6353, 1.6220", \
                        "0.0285, 0.0363, 0.0565, 0.1105, 0.2555, 0.6353, 1.6218", \
                        "0.0313, 0.0390, 0.0589, 0.1121, 0.2559, 0.6354, 1.6219", \
                        "0.0378, 0.0451, 0.0638, 0.1149, 0.2575, 0.6361, 1.6218", \
                        "0.0521, 0.0597, 0.0769, 0.1230, 0.2599, 0.6372, 1.6226");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0954, 0.1008, 0.1121, 0.1348, 0.1833, 0.2999, 0.5966", \
                        "0.1006, 0.1060, 0.1174, 0.1401, 0.1885, 0.3053, 0.6023", \
                        "0.1136, 0.1190, 0.1303, 0.1530, 0.2015, 0.3185, 0.6161", \
                        "0.1451, 0.1505, 0.1617, 0.1844, 0.2330, 0.3502, 0.6491", \
                        "0.2144, 0.2202, 0.2321, 0.2555, 0.3045, 0.4219, 0.7227", \
                        "0.3295, 0.3371, 0.3520, 0.3791, 0.4313, 0.5503, 0.8522", \
                        "0.5126, 0.5229, 0.5429, 0.5776, 0.6371, 0.7588, 1.0617");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0198, 0.0235, 0.0323, 0.0536, 0.1088, 0.2586, 0.6550", \
                        "0.0198, 0.0235, 0.0323, 0.0536, 0.1088, 0.2586, 0.6550", \
                        "0.0198, 0.0235, 0.0324, 0.0536, 0.1088, 0.2586, 0.6550", \
                        "0.0199, 0.0236, 0.0325, 0.0537, 0.1088, 0.2586, 0.6551", \
                        "0.0232, 0.0268, 0.0351, 0.0554, 0.1095, 0.2587, 0.6550", \
                        "0.0334, 0.0374, 0.0456, 0.0646, 0.1157, 0.2613, 0.6554", \
                        "0.0500, 0.0549, 0.0649, 0.0839, 0.1299, 0.2672, 0.6582");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
    }
}
