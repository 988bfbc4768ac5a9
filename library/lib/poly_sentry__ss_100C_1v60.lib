library ("poly_sentry__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        voltage : 1.6;
        temperature : 100;
        tree_type : "balanced_tree";
    }
    nom_process : 1;
    nom_voltage : 1.6;
    nom_temperature : 100;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VNB", 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("poly_sentry__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.005282844;
        leakage_power () {
            when : "!A";
            value : 0.006685166;
        }
        leakage_power () {
            when : "A";
            value : 0.003880521;
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : "pwell";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : "nwell";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : "primary_power";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002254441;
            rise_capacitance : 0.002309025;
            fall_capacitance : 0.002199856;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.18;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.03985816, 0.04936201, 0.07547328, 0.1406891, 0.3149945, 0.7801169, 2.020831", \
                           "0.04499249, 0.054556, 0.08097212, 0.1466039, 0.3212049, 0.7864699, 2.027243", \
                           "0.05879977, 0.06818993, 0.0945793, 0.1605792, 0.3356497, 0.801201, 2.042103", \
                           "0.09105114, 0.1018228, 0.127787, 0.1936602, 0.3691438, 0.8351584, 2.076319", \
                           "0.1457999, 0.163772, 0.2027793, 0.2724255, 0.447699, 0.9141322, 2.155719", \
                           "0.234332, 0.2647118, 0.3304019, 0.4413179, 0.6310005, 1.097116, 2.339056", \
                           "0.3778669, 0.4279225, 0.537728, 0.7240423, 1.024593, 1.520459, 2.761774");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02236711, 0.02684134, 0.0391922, 0.0702076, 0.153291, 0.3751052, 0.9668466", \
                           "0.02737588, 0.03194701, 0.04446605, 0.07562141, 0.1587818, 0.3806299, 0.9723847", \
                           "0.03893375, 0.04420496, 0.05683512, 0.08818282, 0.1714843, 0.3934005, 0.9851832", \
                           "0.05630136, 0.06480896, 0.08359144, 0.1173613, 0.2007946, 0.4228087, 1.014638", \
                           "0.07966409, 0.09354692, 0.1240583, 0.1771059, 0.2691923, 0.4911538, 1.082994", \
                           "0.1054119, 0.1284578, 0.1787322, 0.2650253, 0.4090207, 0.6495175, 1.24092", \
                           "0.1180651, 0.156433, 0.2400839, 0.3825694, 0.6163417, 0.9837554, 1.605663");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.03363465, 0.04596365, 0.08148521, 0.1726638, 0.4184065, 1.075269, 2.827925", \
                           "0.03363456, 0.04596409, 0.08148549, 0.1726659, 0.4184087, 1.075268, 2.827924", \
                           "0.03363003, 0.04595809, 0.08148607, 0.1726668, 0.4184088, 1.075269, 2.827924", \
                           "0.04429268, 0.05306211, 0.08320827, 0.1726708, 0.4184104, 1.07527, 2.827925", \
                           "0.07462844, 0.08534112, 0.1096646, 0.1807695, 0.4184164, 1.075273, 2.827925", \
                           "0.1287988, 0.1456604, 0.1823867, 0.2485043, 0.4373123, 1.075291, 2.827934", \
                           "0.2206709, 0.2499748, 0.3115068, 0.4136404, 0.5903038, 1.108732, 2.827973");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.01527932, 0.02089296, 0.0370696, 0.07859903, 0.1905311, 0.4897246, 1.288046", \
                           "0.0152523, 0.02088759, 0.03707021, 0.0785993, 0.1905313, 0.4897251, 1.288046", \
                           "0.01925959, 0.02350307, 0.03767041, 0.07859987, 0.1905322, 0.4897255, 1.288046", \
                           "0.03201309, 0.03730018, 0.04953191, 0.08247155, 0.1905366, 0.4897268, 1.288046", \
                           "0.05549489, 0.06334213, 0.08117617, 0.1143807, 0.2007312, 0.4897328, 1.28805", \
                           "0.09908682, 0.1114196, 0.1384264, 0.1869253, 0.2754079, 0.5094905, 1.288069", \
                           "0.1790301, 0.199608, 0.2432323, 0.3175145, 0.4467411, 0.6730336, 1.319518");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.006778995, 0.007883091, 0.01092572, 0.0185451, 0.03893157, 0.09334679, 0.2385035", \
                           "0.00660221, 0.007716386, 0.01080191, 0.01847638, 0.03890106, 0.09333422, 0.238499", \
                           "0.006440512, 0.007536515, 0.01062462, 0.01835088, 0.03883733, 0.0933071, 0.238488", \
                           "0.006341019, 0.007408563, 0.01045342, 0.01817427, 0.03871892, 0.09324935, 0.2384638", \
                           "0.006328318, 0.007368843, 0.01035912, 0.01801569, 0.03855033, 0.09314201, 0.238414", \
                           "0.006462701, 0.007475006, 0.01040771, 0.01797557, 0.03841358, 0.09299004, 0.2383196", \
                           "0.00694123, 0.007912451, 0.01076246, 0.0182049, 0.03847508, 0.09290035, 0.2381963");
                }
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("-0.0009890656, -0.001963448, -0.004853424, -0.01237328, -0.03270993, -0.08710399, -0.2322537", \
                           "-0.001137854, -0.002083882, -0.004926496, -0.01240828, -0.03272461, -0.08710966, -0.2322558", \
                           "-0.001338226, -0.002268302, -0.00506167, -0.01248167, -0.03275677, -0.08712245, -0.2322607", \
                           "-0.001521202, -0.002468834, -0.005254595, -0.01261508, -0.03282329, -0.08715025, -0.2322715", \
                           "-0.001602451, -0.002588618, -0.005431149, -0.01279891, -0.03294315, -0.08720737, -0.232295", \
                           "-0.001499822, -0.002527371, -0.005455469, -0.01292488, -0.03309445, -0.08730307, -0.2323392", \
                           "-0.001003378, -0.00208392, -0.005124618, -0.01276498, -0.03311614, -0.08738904, -0.2323967");
                }
            }
        }
    }

    cell ("poly_sentry__tap_1") {
        area : 1.2512;
        dont_use : true;
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : "primary_power";
        }
    }
}
