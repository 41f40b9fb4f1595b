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
