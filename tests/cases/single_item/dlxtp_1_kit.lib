/* A tiny stand-in for the kit's shipped Liberty of sky130_fd_sc_hd__dlxtp_1 at tt, made up
   for tests/test_single_item.py and tests/test_interp.py: the cell's arcs and
   leakage states on small non-square grids (delay 3 slews x 4 loads, constraint 3 related
   x 2 constrained, pulse width 3 slews), every table's corners different; pin capacitances. Its numbers are
   made up; none is a kit value. */
library ("single_item_dlxtp_1_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }
    lu_table_template ("vio_3_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    lu_table_template ("constraint_3") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144000000;
        cell_leakage_power : 0.0092666667;
        leakage_power () {
            value : 0.0099800000;
            when : "!D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.0059200000;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0099400000;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.0125100000;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.0083700000;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0088800000;
            when : "D&GATE&Q";
        }
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017000000;
            rise_capacitance : 0.0017100000;
            fall_capacitance : 0.0016900000;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("vio_3_2") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1400000000, 0.1900000000", \
                        "0.0800000000, 0.1200000000", \
                        "0.0300000000, 0.0700000000");
                }
                fall_constraint ("vio_3_2") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.0400000000, 0.3500000000", \
                        "-0.1200000000, 0.1900000000", \
                        "-0.2900000000, 0.0100000000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("vio_3_2") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("-0.1300000000, -0.1800000000", \
                        "-0.0500000000, -0.1100000000", \
                        "0.0500000000, 0.0200000000");
                }
                fall_constraint ("vio_3_2") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("-0.0300000000, -0.3500000000", \
                        "0.1300000000, -0.1900000000", \
                        "0.2900000000, -0.0100000000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.0017400000;
            rise_capacitance : 0.0017300000;
            fall_capacitance : 0.0017500000;
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1150000000, 0.8330000000, 2.5000000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_3_4") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0040000000, 0.0160000000, 0.0640000000");
                    values("0.2000000000, 0.2300000000, 0.3500000000, 0.8000000000", \
                        "0.2400000000, 0.2700000000, 0.4000000000, 0.8600000000", \
                        "0.3100000000, 0.3500000000, 0.4900000000, 0.9700000000");
                }
                rise_transition ("del_3_4") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0040000000, 0.0160000000, 0.0640000000");
                    values("0.0120000000, 0.0150000000, 0.0210000000, 0.0280000000", \
                        "0.0130000000, 0.0160000000, 0.0220000000, 0.0290000000", \
                        "0.0140000000, 0.0170000000, 0.0230000000, 0.0300000000");
                }
                cell_fall ("del_3_4") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0040000000, 0.0160000000, 0.0640000000");
                    values("0.1400000000, 0.1600000000, 0.2200000000, 0.4500000000", \
                        "0.1700000000, 0.1900000000, 0.2500000000, 0.4900000000", \
                        "0.2600000000, 0.2800000000, 0.3400000000, 0.6000000000");
                }
                fall_transition ("del_3_4") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0040000000, 0.0160000000, 0.0640000000");
                    values("0.0100000000, 0.0130000000, 0.0180000000, 0.0260000000", \
                        "0.0110000000, 0.0140000000, 0.0190000000, 0.0270000000", \
                        "0.0120000000, 0.0150000000, 0.0200000000, 0.0290000000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_3_4") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0040000000, 0.0160000000, 0.0640000000");
                    values("0.1800000000, 0.2100000000, 0.3300000000, 0.7800000000", \
                        "0.2200000000, 0.2500000000, 0.3700000000, 0.8300000000", \
                        "0.3000000000, 0.3300000000, 0.4600000000, 0.9300000000");
                }
                rise_transition ("del_3_4") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0040000000, 0.0160000000, 0.0640000000");
                    values("0.0110000000, 0.0140000000, 0.0200000000, 0.0270000000", \
                        "0.0120000000, 0.0150000000, 0.0210000000, 0.0280000000", \
                        "0.0130000000, 0.0160000000, 0.0220000000, 0.0290000000");
                }
                cell_fall ("del_3_4") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0040000000, 0.0160000000, 0.0640000000");
                    values("0.1500000000, 0.1700000000, 0.2300000000, 0.4600000000", \
                        "0.1800000000, 0.2000000000, 0.2600000000, 0.5000000000", \
                        "0.2500000000, 0.2700000000, 0.3300000000, 0.5800000000");
                }
                fall_transition ("del_3_4") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0040000000, 0.0160000000, 0.0640000000");
                    values("0.0090000000, 0.0120000000, 0.0170000000, 0.0250000000", \
                        "0.0100000000, 0.0130000000, 0.0180000000, 0.0260000000", \
                        "0.0110000000, 0.0140000000, 0.0190000000, 0.0280000000");
                }
            }
        }
    }
}
