library ("poly_sentry__ff_n40C_1v95") {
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
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        voltage : 1.95;
        temperature : -40;
        tree_type : "balanced_tree";
    }
    nom_process : 1;
    nom_voltage : 1.95;
    nom_temperature : -40;
    voltage_map ("VPWR", 1.95);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.95);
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
        cell_leakage_power : 0.004728784;
        leakage_power () {
            when : "!A";
            value : 9.997602e-06;
        }
        leakage_power () {
            when : "A";
            value : 0.00944757;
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
            capacitance : 0.002414382;
            rise_capacitance : 0.002506887;
            fall_capacitance : 0.002321877;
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
                    values("0.02422186, 0.03057133, 0.04799891, 0.09097914, 0.2049073, 0.5082153, 1.316946", \
                           "0.02889934, 0.03502761, 0.05230468, 0.09549577, 0.2097797, 0.5133187, 1.322156", \
                           "0.04067408, 0.04710992, 0.06386752, 0.1067846, 0.2212954, 0.5251809, 1.334225", \
                           "0.05975375, 0.06946771, 0.09142072, 0.1345765, 0.248637, 0.5527126, 1.362054", \
                           "0.0917258, 0.105953, 0.1384939, 0.1979075, 0.3141629, 0.6174626, 1.426857", \
                           "0.1504307, 0.169904, 0.2162705, 0.3041643, 0.4627219, 0.7695282, 1.577431", \
                           "0.2683598, 0.294036, 0.3563526, 0.480072, 0.7143228, 1.118896, 1.927937");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.01170715, 0.01393846, 0.02002709, 0.03516716, 0.07558437, 0.1834128, 0.4710356", \
                           "0.01509044, 0.01786082, 0.02412206, 0.03931202, 0.07977082, 0.1876195, 0.475251", \
                           "0.01835096, 0.02261746, 0.03209539, 0.0490967, 0.08952257, 0.1973733, 0.4850084", \
                           "0.01927348, 0.02578402, 0.04035468, 0.06637297, 0.112332, 0.2199544, 0.507511", \
                           "0.01205271, 0.02182945, 0.04393063, 0.08384382, 0.1537509, 0.2730366, 0.5599676", \
                           "-0.01803507, -0.003411789, 0.02966914, 0.08991959, 0.1967968, 0.3753839, 0.6823572", \
                           "-0.1064827, -0.08494538, -0.03572369, 0.05431909, 0.2154455, 0.4879106, 0.9351806");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02018156, 0.02839246, 0.05202598, 0.1126466, 0.2759848, 0.7125642, 1.877445", \
                           "0.02018109, 0.0283886, 0.0520264, 0.1126474, 0.2759874, 0.7125639, 1.877444", \
                           "0.02527772, 0.03159951, 0.05255421, 0.1126476, 0.2759875, 0.7125651, 1.877445", \
                           "0.03867705, 0.04613249, 0.0634689, 0.1152108, 0.2759904, 0.7125661, 1.877445", \
                           "0.05977534, 0.07071134, 0.09531449, 0.1418144, 0.2813546, 0.7125716, 1.877445", \
                           "0.09440509, 0.1100539, 0.1469696, 0.2139536, 0.3398728, 0.7207222, 1.877455", \
                           "0.1621013, 0.181102, 0.2303119, 0.3298296, 0.5086716, 0.842486, 1.886303");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.006785595, 0.009503528, 0.01733092, 0.03738252, 0.09140624, 0.2358027, 0.6210838", \
                           "0.009353258, 0.01129586, 0.01792113, 0.03738127, 0.0914068, 0.2358031, 0.621084", \
                           "0.01491774, 0.01777885, 0.0244669, 0.04009331, 0.09140745, 0.2358037, 0.6210845", \
                           "0.02475364, 0.02901758, 0.03854519, 0.05634, 0.09807142, 0.2358075, 0.6210852", \
                           "0.04197726, 0.04834685, 0.06281967, 0.08886762, 0.1361887, 0.2490293, 0.6210882", \
                           "0.07475273, 0.08378305, 0.1046642, 0.1436916, 0.2135086, 0.3344955, 0.6437404", \
                           "0.1413138, 0.1536561, 0.1830193, 0.2388265, 0.3429336, 0.520796, 0.8268736");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.009357311, 0.01104765, 0.01569334, 0.02715089, 0.05752377, 0.1383919, 0.3540189", \
                           "0.009126957, 0.01076327, 0.01538206, 0.0269164, 0.05740126, 0.1383396, 0.3539978", \
                           "0.009041551, 0.01061422, 0.01512682, 0.02661382, 0.05718379, 0.1382305, 0.3539532", \
                           "0.009178944, 0.01069423, 0.01508587, 0.02641244, 0.05691063, 0.138041, 0.3538612", \
                           "0.009791482, 0.01123278, 0.01547912, 0.02657903, 0.05681242, 0.1378264, 0.353709", \
                           "0.01163841, 0.01293215, 0.01691758, 0.02766283, 0.05741228, 0.1379512, 0.3536115", \
                           "0.01668987, 0.01768865, 0.02110517, 0.03112472, 0.05999358, 0.139472, 0.3542042");
                }
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("-0.002020658, -0.003433059, -0.007673094, -0.01880377, -0.04899112, -0.1297766, -0.3453716", \
                           "-0.002293808, -0.003678685, -0.00784438, -0.01889382, -0.0490298, -0.1297921, -0.3453775", \
                           "-0.002559118, -0.003962084, -0.008101665, -0.01906103, -0.04911013, -0.1298253, -0.3453905", \
                           "-0.002639218, -0.004114237, -0.008340152, -0.01929357, -0.04925155, -0.1298902, -0.3454167", \
                           "-0.002222918, -0.003825795, -0.008266972, -0.01941616, -0.04941427, -0.1299887, -0.345461", \
                           "-0.000454625, -0.002290201, -0.00718787, -0.01886873, -0.0492832, -0.1300065, -0.3454842", \
                           "0.004666212, 0.002519063, -0.00313621, -0.01605905, -0.04775672, -0.1293415, -0.3452179");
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
