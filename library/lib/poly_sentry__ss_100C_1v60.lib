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
        cell_leakage_power : 0.005275648;
        leakage_power () {
            when : "!A";
            value : 0.006672934;
        }
        leakage_power () {
            when : "A";
            value : 0.003878362;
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
            capacitance : 0.002144247;
            rise_capacitance : 0.002195256;
            fall_capacitance : 0.002093238;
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
                    values("0.04028303, 0.04985345, 0.07627669, 0.1424675, 0.3195369, 0.7921187, 2.052766", \
                           "0.04546943, 0.05511649, 0.08184005, 0.1484192, 0.3257607, 0.7984732, 2.059175", \
                           "0.059274, 0.06877461, 0.09550429, 0.1624469, 0.3402277, 0.8132042, 2.074024", \
                           "0.09162254, 0.1023799, 0.1287054, 0.1955601, 0.3737462, 0.8471554, 2.108214", \
                           "0.1468076, 0.1647748, 0.2039071, 0.2742573, 0.452277, 0.9260936, 2.187547", \
                           "0.2359554, 0.2663263, 0.3321718, 0.4436376, 0.6353728, 1.10892, 2.370713", \
                           "0.3800457, 0.430147, 0.5402658, 0.7274779, 1.029927, 1.531755, 2.792979");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02288163, 0.02748981, 0.04026426, 0.07241002, 0.1585661, 0.3886058, 1.002299", \
                           "0.02790852, 0.03261297, 0.04555019, 0.07783084, 0.1640616, 0.3941344, 1.007841", \
                           "0.03960974, 0.04489228, 0.05793528, 0.09040472, 0.176773, 0.406912, 1.020646", \
                           "0.05749482, 0.06607027, 0.08504824, 0.1196002, 0.2060998, 0.436335, 1.050114", \
                           "0.08178425, 0.09575391, 0.1265694, 0.1802953, 0.2745194, 0.5047099, 1.118501", \
                           "0.1092579, 0.1324157, 0.1831051, 0.2704322, 0.4164635, 0.6631159, 1.276488", \
                           "0.1251783, 0.1636998, 0.2479518, 0.3918929, 0.6286663, 1.001609, 1.641321");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.03469545, 0.04723055, 0.08333679, 0.1760096, 0.4257765, 1.093394, 2.874749", \
                           "0.03469517, 0.04723094, 0.08333711, 0.1760116, 0.4257786, 1.093393, 2.874749", \
                           "0.03469537, 0.04722355, 0.08333787, 0.1760121, 0.4257788, 1.093395, 2.874748", \
                           "0.0451461, 0.05416138, 0.0849804, 0.1760172, 0.4257797, 1.093395, 2.874749", \
                           "0.07582095, 0.08655074, 0.1110535, 0.1838089, 0.4257892, 1.093398, 2.87475", \
                           "0.1306744, 0.1475094, 0.1843219, 0.250914, 0.4439892, 1.093416, 2.874755", \
                           "0.223899, 0.2530994, 0.3146444, 0.4172299, 0.5958127, 1.125407, 2.874784");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.01609059, 0.02191939, 0.03871292, 0.08182434, 0.1980209, 0.5086144, 1.337354", \
                           "0.01606915, 0.02191492, 0.03871341, 0.08182468, 0.1980213, 0.508615, 1.337354", \
                           "0.01986924, 0.02435811, 0.03922078, 0.08182672, 0.1980215, 0.5086153, 1.337354", \
                           "0.03285167, 0.03821644, 0.05067794, 0.08534152, 0.198023, 0.5086169, 1.337355", \
                           "0.05670956, 0.06465237, 0.08268572, 0.1166107, 0.2073067, 0.5086195, 1.337358", \
                           "0.1009401, 0.1133634, 0.1407324, 0.1900953, 0.2803583, 0.5264034, 1.337376", \
                           "0.1819904, 0.2026467, 0.2466557, 0.3219958, 0.4539248, 0.685588, 1.3648");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.006717218, 0.007811549, 0.01084239, 0.01845394, 0.03883677, 0.09325004, 0.2384068", \
                           "0.006551365, 0.007657637, 0.01072966, 0.01839199, 0.03880927, 0.09323908, 0.2384022", \
                           "0.006394942, 0.007486752, 0.01056517, 0.01827734, 0.03875145, 0.09321355, 0.2383928", \
                           "0.006296774, 0.007362226, 0.01040219, 0.0181132, 0.0386433, 0.09316219, 0.2383702", \
                           "0.006282363, 0.007322202, 0.01031044, 0.01796263, 0.03848702, 0.09306446, 0.2383253", \
                           "0.006410754, 0.007423342, 0.01035624, 0.01792312, 0.03835763, 0.09292369, 0.2382389", \
                           "0.006873667, 0.007846326, 0.01069867, 0.01814367, 0.03841556, 0.0928404, 0.2381268");
                }
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("-0.000893912, -0.00187389, -0.004769453, -0.01229202, -0.03263002, -0.0870245, -0.2321743", \
                           "-0.001033029, -0.001986101, -0.004837488, -0.01232492, -0.0326438, -0.08702977, -0.2321764", \
                           "-0.001224174, -0.002160406, -0.004964435, -0.01239375, -0.03267396, -0.08704185, -0.2321809", \
                           "-0.001402157, -0.002353302, -0.005147554, -0.01251943, -0.03273653, -0.08706801, -0.2321911", \
                           "-0.001483389, -0.002470893, -0.005317474, -0.01269397, -0.03284957, -0.08712174, -0.2322132", \
                           "-0.001385883, -0.00241323, -0.005341867, -0.01281458, -0.03299273, -0.08721177, -0.2322547", \
                           "-0.0009049056, -0.001983706, -0.005021627, -0.01265976, -0.03301203, -0.08729193, -0.2323082");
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
