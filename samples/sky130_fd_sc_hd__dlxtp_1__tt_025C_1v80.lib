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
    lu_table_template ("bulty_vio_11_10") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
                rise_constraint ("bulty_vio_11_10") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.1422850000, 0.1590470000, 0.1668930000, 0.1744270000, 0.1826380000, 0.1887940000, 0.1899840000, 0.1892340000, 0.1842810000, 0.1742880000", \
                        "0.1200240000, 0.1362040000, 0.1440410000, 0.1515600000, 0.1597480000, 0.1658650000, 0.1668210000, 0.1657620000, 0.1614920000, 0.1512410000", \
                        "0.1078500000, 0.1246930000, 0.1315240000, 0.1400340000, 0.1483240000, 0.1539510000, 0.1550720000, 0.1540750000, 0.1496020000, 0.1398100000", \
                        "0.0952316000, 0.1111830000, 0.1180050000, 0.1264990000, 0.1342990000, 0.1397830000, 0.1411730000, 0.1402780000, 0.1354750000, 0.1264300000", \
                        "0.0819715000, 0.0976923000, 0.1048670000, 0.1126200000, 0.1199090000, 0.1252190000, 0.1267330000, 0.1252750000, 0.1206290000, 0.1110640000", \
                        "0.0755188000, 0.0910745000, 0.0979237000, 0.1057240000, 0.1136070000, 0.1188330000, 0.1194350000, 0.1185740000, 0.1130400000, 0.1041030000", \
                        "0.0695557000, 0.0849006000, 0.0913343000, 0.0991950000, 0.1055600000, 0.1106770000, 0.1123920000, 0.1100170000, 0.1056260000, 0.0952148000", \
                        "0.0618034000, 0.0768677000, 0.0839958000, 0.0903581000, 0.0975457000, 0.1020320000, 0.1031110000, 0.1015570000, 0.0960575000, 0.0865037000", \
                        "0.0539168000, 0.0686120000, 0.0744930000, 0.0814523000, 0.0881404000, 0.0918121000, 0.0932123000, 0.0904228000, 0.0857807000, 0.0750393000", \
                        "0.0444653000, 0.0589981000, 0.0644641000, 0.0707467000, 0.0771845000, 0.0804482000, 0.0811002000, 0.0789842000, 0.0726671000, 0.0621952000", \
                        "0.0343425000, 0.0463454000, 0.0516405000, 0.0576445000, 0.0630679000, 0.0666504000, 0.0664759000, 0.0639302000, 0.0578826000, 0.0476074000");
                }
                fall_constraint ("bulty_vio_11_10") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("0.0363281000, 0.0626589000, 0.0811896000, 0.1061460000, 0.1393460000, 0.1842770000, 0.2159160000, 0.2529220000, 0.2977050000, 0.3520100000", \
                        "0.0111916000, 0.0367152000, 0.0551259000, 0.0798867000, 0.1127680000, 0.1571800000, 0.1887600000, 0.2256890000, 0.2711210000, 0.3245440000", \
                        "-0.0089184100, 0.0177191000, 0.0356713000, 0.0599996000, 0.0932269000, 0.1378880000, 0.1682340000, 0.2062970000, 0.2504650000, 0.3049800000", \
                        "-0.0364502000, -0.0106270000, 0.0078927800, 0.0328314000, 0.0653073000, 0.1090580000, 0.1400250000, 0.1773060000, 0.2220430000, 0.2757090000", \
                        "-0.0732638000, -0.0463877000, -0.0285221000, -0.0040848700, 0.0287454000, 0.0725087000, 0.1033620000, 0.1397430000, 0.1841870000, 0.2376890000", \
                        "-0.0948516000, -0.0690880000, -0.0503328000, -0.0257462000, 0.0062602300, 0.0497437000, 0.0810154000, 0.1176190000, 0.1613530000, 0.2147370000", \
                        "-0.1201420000, -0.0935219000, -0.0759077000, -0.0511304000, -0.0190375000, 0.0240885000, 0.0547561000, 0.0916428000, 0.1356100000, 0.1888430000", \
                        "-0.1523880000, -0.1258290000, -0.1078550000, -0.0838060000, -0.0517381000, -0.0086527000, 0.0223140000, 0.0584362000, 0.1021710000, 0.1550960000", \
                        "-0.1901930000, -0.1637150000, -0.1457050000, -0.1215980000, -0.0897831000, -0.0471104000, -0.0164082000, 0.0193661000, 0.0627935000, 0.1153150000", \
                        "-0.2350080000, -0.2086360000, -0.1905140000, -0.1662250000, -0.1345230000, -0.0920342000, -0.0624253000, -0.0265240000, 0.0173769000, 0.0695345000", \
                        "-0.2876180000, -0.2613870000, -0.2438440000, -0.2204970000, -0.1888780000, -0.1465250000, -0.1165390000, -0.0805495000, -0.0377626000, 0.0139160000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("bulty_vio_11_10") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.1372400000, -0.1540680000, -0.1617470000, -0.1703240000, -0.1783780000, -0.1842770000, -0.1855020000, -0.1847990000, -0.1794070000, -0.1699950000", \
                        "-0.1141940000, -0.1307620000, -0.1389600000, -0.1470660000, -0.1551690000, -0.1611490000, -0.1621090000, -0.1610570000, -0.1567960000, -0.1465550000", \
                        "-0.1015060000, -0.1181700000, -0.1262790000, -0.1342420000, -0.1416240000, -0.1484010000, -0.1495030000, -0.1489840000, -0.1439810000, -0.1338620000", \
                        "-0.0860764000, -0.1028980000, -0.1108630000, -0.1185900000, -0.1267700000, -0.1328740000, -0.1342090000, -0.1332420000, -0.1283450000, -0.1184260000", \
                        "-0.0681186000, -0.0851966000, -0.0928323000, -0.1006800000, -0.1087810000, -0.1147570000, -0.1159660000, -0.1145470000, -0.1097030000, -0.0994129000", \
                        "-0.0579351000, -0.0746968000, -0.0821659000, -0.0905307000, -0.0985754000, -0.1039590000, -0.1050780000, -0.1033360000, -0.0985295000, -0.0884736000", \
                        "-0.0460693000, -0.0635656000, -0.0708220000, -0.0787088000, -0.0866814000, -0.0924479000, -0.0934509000, -0.0912968000, -0.0865380000, -0.0756429000", \
                        "-0.0311656000, -0.0479289000, -0.0548852000, -0.0635980000, -0.0712167000, -0.0764059000, -0.0777781000, -0.0759519000, -0.0700348000, -0.0589313000", \
                        "-0.0115513000, -0.0285079000, -0.0355721000, -0.0444610000, -0.0522092000, -0.0576096000, -0.0578097000, -0.0557569000, -0.0506313000, -0.0392536000", \
                        "0.0130831000, -0.0037359400, -0.0112896000, -0.0196612000, -0.0271912000, -0.0322358000, -0.0331037000, -0.0312719000, -0.0249870000, -0.0133994000", \
                        "0.0455037000, 0.0288658000, 0.0218260000, 0.0129771000, 0.0052941300, 0.0000000000, -0.0010889100, 0.0009521080, 0.0069468600, 0.0183105000");
                }
                fall_constraint ("bulty_vio_11_10") {
                    index_1("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.3915474312, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    index_2("0.0100000000, 0.0707106781, 0.1153071539, 0.1880301547, 0.3066187818, 0.5000000000, 0.6580370065, 0.8660254038, 1.1397535285, 1.5000000000");
                    values("-0.0297689000, -0.0563528000, -0.0753545000, -0.1010790000, -0.1344880000, -0.1797610000, -0.2117060000, -0.2491160000, -0.2944300000, -0.3494340000", \
                        "-0.0040235000, -0.0310522000, -0.0495983000, -0.0745798000, -0.1078210000, -0.1528200000, -0.1846800000, -0.2219790000, -0.2671470000, -0.3219590000", \
                        "0.0159049000, -0.0111092000, -0.0302031000, -0.0547627000, -0.0883669000, -0.1326420000, -0.1642500000, -0.2016580000, -0.2473130000, -0.3016040000", \
                        "0.0431406000, 0.0161503000, -0.0025216800, -0.0277085000, -0.0605892000, -0.1050000000, -0.1361970000, -0.1737810000, -0.2189170000, -0.2723570000", \
                        "0.0787213000, 0.0517698000, 0.0329849000, 0.0082717400, -0.0242586000, -0.0687558000, -0.0999783000, -0.1364060000, -0.1811610000, -0.2353560000", \
                        "0.1002930000, 0.0733689000, 0.0552921000, 0.0301292000, -0.0027684700, -0.0457093000, -0.0769501000, -0.1144160000, -0.1588980000, -0.2117670000", \
                        "0.1255620000, 0.0986737000, 0.0803625000, 0.0557639000, 0.0223971000, -0.0208333000, -0.0520974000, -0.0886110000, -0.1327460000, -0.1861980000", \
                        "0.1577130000, 0.1307480000, 0.1123150000, 0.0875170000, 0.0552709000, 0.0118950000, -0.0181772000, -0.0554384000, -0.0993557000, -0.1525220000", \
                        "0.1953930000, 0.1683280000, 0.1501740000, 0.1258320000, 0.0936337000, 0.0503358000, 0.0195160000, -0.0164130000, -0.0600442000, -0.1128340000", \
                        "0.2401780000, 0.2137020000, 0.1953870000, 0.1707820000, 0.1388500000, 0.0959874000, 0.0656349000, 0.0289919000, -0.0145300000, -0.0671760000", \
                        "0.2944870000, 0.2670480000, 0.2489610000, 0.2247280000, 0.1927070000, 0.1496990000, 0.1203820000, 0.0841160000, 0.0407379000, -0.0117188000");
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
                    values("0.1153000000, 0.1130750000, 0.1123800000, 0.1123650000, 0.1118770000, 0.1178510000, 0.8333330000, 2.5000000000");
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
                    values("0.2111070000, 0.2184940000, 0.2354240000, 0.2774400000, 0.3849060000, 0.6638790000, 1.3924400000", \
                        "0.2153490000, 0.2227310000, 0.2396680000, 0.2816390000, 0.3891560000, 0.6681280000, 1.3966900000", \
                        "0.2241460000, 0.2315330000, 0.2484600000, 0.2904790000, 0.3980030000, 0.6769260000, 1.4054800000", \
                        "0.2364540000, 0.2438470000, 0.2607780000, 0.3027930000, 0.4102880000, 0.6892280000, 1.4177900000", \
                        "0.2505050000, 0.2579100000, 0.2748660000, 0.3168610000, 0.4243660000, 0.7033180000, 1.4318600000", \
                        "0.2593150000, 0.2667040000, 0.2836330000, 0.3256570000, 0.4331320000, 0.7121080000, 1.4406500000", \
                        "0.2435170000, 0.2509080000, 0.2678370000, 0.3098590000, 0.4173540000, 0.6963010000, 1.4248600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0150494000, 0.0226643000, 0.0436640000, 0.1011480000, 0.2525820000, 0.6491250000, 1.6871500000", \
                        "0.0150049000, 0.0226633000, 0.0436269000, 0.1011200000, 0.2524390000, 0.6491260000, 1.6871400000", \
                        "0.0150333000, 0.0226599000, 0.0437204000, 0.1009800000, 0.2526850000, 0.6491570000, 1.6871500000", \
                        "0.0150290000, 0.0226541000, 0.0437172000, 0.1011490000, 0.2526470000, 0.6491590000, 1.6871300000", \
                        "0.0150521000, 0.0226526000, 0.0436765000, 0.1011430000, 0.2526700000, 0.6491710000, 1.6871500000", \
                        "0.0150528000, 0.0226781000, 0.0437217000, 0.1011390000, 0.2525770000, 0.6491760000, 1.6871400000", \
                        "0.0150547000, 0.0226826000, 0.0437250000, 0.1011380000, 0.2526590000, 0.6491750000, 1.6871500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1382440000, 0.1435540000, 0.1539280000, 0.1747970000, 0.2225560000, 0.3435270000, 0.6553170000", \
                        "0.1435430000, 0.1488530000, 0.1592400000, 0.1800760000, 0.2278550000, 0.3488980000, 0.6610420000", \
                        "0.1570800000, 0.1624140000, 0.1727720000, 0.1936300000, 0.2414000000, 0.3626730000, 0.6755190000", \
                        "0.1865170000, 0.1918410000, 0.2022110000, 0.2230480000, 0.2708100000, 0.3924020000, 0.7066560000", \
                        "0.2360570000, 0.2413650000, 0.2517130000, 0.2725660000, 0.3203300000, 0.4420520000, 0.7583600000", \
                        "0.3170390000, 0.3223660000, 0.3327420000, 0.3535850000, 0.4013560000, 0.5230800000, 0.8408040000", \
                        "0.4550590000, 0.4603830000, 0.4707520000, 0.4916200000, 0.5393830000, 0.6611210000, 0.9790770000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0104432000, 0.0141934000, 0.0229611000, 0.0448231000, 0.1036420000, 0.2625760000, 0.6805460000", \
                        "0.0104409000, 0.0141783000, 0.0229614000, 0.0448317000, 0.1036220000, 0.2625490000, 0.6805950000", \
                        "0.0104571000, 0.0141656000, 0.0229612000, 0.0448178000, 0.1036180000, 0.2625390000, 0.6805630000", \
                        "0.0104496000, 0.0141820000, 0.0229628000, 0.0448240000, 0.1036250000, 0.2625740000, 0.6806210000", \
                        "0.0104371000, 0.0141772000, 0.0229494000, 0.0448328000, 0.1036440000, 0.2625430000, 0.6806220000", \
                        "0.0104781000, 0.0142275000, 0.0229739000, 0.0448396000, 0.1036180000, 0.2625090000, 0.6805970000", \
                        "0.0105369000, 0.0142417000, 0.0230133000, 0.0448707000, 0.1036520000, 0.2625730000, 0.6805530000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1873930000, 0.1948180000, 0.2118260000, 0.2538380000, 0.3613590000, 0.6402940000, 1.3688200000", \
                        "0.1917100000, 0.1991440000, 0.2161230000, 0.2581360000, 0.3656550000, 0.6446110000, 1.3731400000", \
                        "0.2010980000, 0.2085260000, 0.2255220000, 0.2675370000, 0.3750300000, 0.6539730000, 1.3825300000", \
                        "0.2176360000, 0.2250580000, 0.2420290000, 0.2840670000, 0.3915820000, 0.6705150000, 1.3990400000", \
                        "0.2399180000, 0.2473510000, 0.2643330000, 0.3063450000, 0.4138710000, 0.6928100000, 1.4213500000", \
                        "0.2640100000, 0.2714330000, 0.2884280000, 0.3304140000, 0.4379000000, 0.7169010000, 1.4454400000", \
                        "0.2760960000, 0.2835330000, 0.3005320000, 0.3425080000, 0.4499760000, 0.7289710000, 1.4575300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0150813000, 0.0227378000, 0.0436929000, 0.1010600000, 0.2526750000, 0.6491260000, 1.6871700000", \
                        "0.0150946000, 0.0227330000, 0.0436477000, 0.1011830000, 0.2525200000, 0.6491120000, 1.6871600000", \
                        "0.0150774000, 0.0227390000, 0.0436668000, 0.1009610000, 0.2525090000, 0.6491690000, 1.6871300000", \
                        "0.0150587000, 0.0227385000, 0.0437691000, 0.1011460000, 0.2527020000, 0.6491670000, 1.6871700000", \
                        "0.0150411000, 0.0227062000, 0.0437775000, 0.1010250000, 0.2526930000, 0.6491760000, 1.6871500000", \
                        "0.0150619000, 0.0227474000, 0.0436872000, 0.1011990000, 0.2526090000, 0.6491420000, 1.6871600000", \
                        "0.0150861000, 0.0227496000, 0.0437357000, 0.1012000000, 0.2525080000, 0.6491360000, 1.6871600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1470060000, 0.1523890000, 0.1627800000, 0.1836230000, 0.2313360000, 0.3529510000, 0.6685650000", \
                        "0.1515770000, 0.1569530000, 0.1673470000, 0.1882030000, 0.2359100000, 0.3575450000, 0.6732900000", \
                        "0.1619970000, 0.1673910000, 0.1777890000, 0.1986370000, 0.2463690000, 0.3679850000, 0.6840200000", \
                        "0.1787470000, 0.1841620000, 0.1945530000, 0.2153960000, 0.2631060000, 0.3847580000, 0.7013030000", \
                        "0.1998980000, 0.2053010000, 0.2156800000, 0.2365370000, 0.2842330000, 0.4059290000, 0.7231770000", \
                        "0.2198610000, 0.2252410000, 0.2356520000, 0.2564960000, 0.3042170000, 0.4258790000, 0.7436500000", \
                        "0.2183630000, 0.2238000000, 0.2341980000, 0.2550120000, 0.3027850000, 0.4244460000, 0.7422990000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0107338000, 0.0143750000, 0.0230365000, 0.0448724000, 0.1036310000, 0.2625590000, 0.6805340000", \
                        "0.0107386000, 0.0143690000, 0.0230471000, 0.0448797000, 0.1036310000, 0.2625530000, 0.6806000000", \
                        "0.0107291000, 0.0143744000, 0.0230521000, 0.0448798000, 0.1036480000, 0.2625490000, 0.6805300000", \
                        "0.0107357000, 0.0143755000, 0.0230418000, 0.0448800000, 0.1036190000, 0.2625590000, 0.6805460000", \
                        "0.0107264000, 0.0143677000, 0.0230348000, 0.0448898000, 0.1036450000, 0.2625080000, 0.6805760000", \
                        "0.0107161000, 0.0143765000, 0.0230631000, 0.0448858000, 0.1036400000, 0.2625050000, 0.6806040000", \
                        "0.0107386000, 0.0143840000, 0.0230868000, 0.0448912000, 0.1036580000, 0.2625060000, 0.6805410000");
                }
            }
        }
    }
}
