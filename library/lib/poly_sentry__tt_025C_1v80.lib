library ("poly_sentry__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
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
        cell_leakage_power : 0.001449251;
        leakage_power () {
            when : "!A";
            value : 0.000194916;
        }
        leakage_power () {
            when : "A";
            value : 0.002703587;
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
            capacitance : 0.002214061;
            rise_capacitance : 0.002278661;
            fall_capacitance : 0.002149461;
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
                    values("0.02918843, 0.03634363, 0.05597539, 0.1047411, 0.2346851, 0.5811599, 1.505252", \
                           "0.03426378, 0.04134219, 0.06107218, 0.1101633, 0.2404124, 0.5870521, 1.511215", \
                           "0.04769504, 0.05453145, 0.07399806, 0.1231637, 0.2537789, 0.6007162, 1.525028", \
                           "0.07349568, 0.08347938, 0.1055968, 0.1543023, 0.2849641, 0.6322617, 1.556841", \
                           "0.1154205, 0.1314006, 0.1665796, 0.2282597, 0.3585493, 0.7058288, 1.630719", \
                           "0.1848381, 0.209934, 0.2660371, 0.3641745, 0.5303652, 0.8768743, 1.801551", \
                           "0.3079461, 0.3451174, 0.430803, 0.585946, 0.8499254, 1.273688, 2.19632");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.01599111, 0.01913181, 0.02775752, 0.04933215, 0.1070478, 0.2610927, 0.6720252", \
                           "0.02056302, 0.02372785, 0.03245365, 0.05413422, 0.1119144, 0.2659888, 0.6769334", \
                           "0.02816584, 0.03294394, 0.04354663, 0.06533221, 0.123195, 0.2773169, 0.6882819", \
                           "0.0368475, 0.04438492, 0.06113321, 0.09072384, 0.1493187, 0.3034394, 0.7144138", \
                           "0.04347562, 0.05545135, 0.0820249, 0.1288202, 0.2090038, 0.364326, 0.7751285", \
                           "0.03775067, 0.05670746, 0.09891035, 0.1731214, 0.2994686, 0.5047462, 0.9157458", \
                           "-0.006794538, 0.02271358, 0.08890489, 0.206317, 0.4063252, 0.7283685, 1.24209");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02471881, 0.03406376, 0.06097982, 0.1300527, 0.3161938, 0.8137359, 2.141284", \
                           "0.02471235, 0.03406295, 0.06097987, 0.1300536, 0.3161962, 0.8137354, 2.141284", \
                           "0.02708347, 0.0351089, 0.06097779, 0.1300541, 0.3161964, 0.8137364, 2.141284", \
                           "0.04115689, 0.04792244, 0.06768126, 0.1303772, 0.3161967, 0.8137374, 2.141284", \
                           "0.06671148, 0.07695784, 0.1002326, 0.1496951, 0.3170686, 0.8137393, 2.141286", \
                           "0.1093215, 0.1259941, 0.1621146, 0.2255234, 0.3600561, 0.8143569, 2.141296", \
                           "0.1784139, 0.2046841, 0.2636892, 0.3647892, 0.5346639, 0.9000397, 2.141317");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.0102733, 0.01414799, 0.0253036, 0.05393131, 0.1310801, 0.3372922, 0.8875151", \
                           "0.01108608, 0.01449448, 0.02529585, 0.05393165, 0.1310802, 0.3372927, 0.8875152", \
                           "0.01720924, 0.02045375, 0.02869287, 0.05428633, 0.1310817, 0.3372932, 0.8875154", \
                           "0.02860369, 0.03325707, 0.04391754, 0.06500886, 0.1322447, 0.3372959, 0.8875163", \
                           "0.04901413, 0.05617381, 0.07216472, 0.1011023, 0.1577408, 0.3390592, 0.8875214", \
                           "0.0852152, 0.09654999, 0.1214445, 0.1653935, 0.242789, 0.3929943, 0.8887849", \
                           "0.1509344, 0.1687774, 0.2081073, 0.2766932, 0.3942785, 0.5919635, 0.9948898");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.008225678, 0.009640935, 0.01353357, 0.02321932, 0.04904757, 0.1179279, 0.3016484", \
                           "0.008001329, 0.009404579, 0.01332658, 0.02308884, 0.04898562, 0.117903, 0.3016379", \
                           "0.007845734, 0.009209795, 0.0130904, 0.0228814, 0.04886389, 0.1178473, 0.3016165", \
                           "0.007801621, 0.009126556, 0.01293204, 0.02265652, 0.04866832, 0.1177372, 0.3015676", \
                           "0.007932922, 0.009219123, 0.01294509, 0.02255072, 0.04846589, 0.1175625, 0.3014721", \
                           "0.008455898, 0.009688765, 0.01330757, 0.02275477, 0.04845892, 0.1174113, 0.3013317", \
                           "0.009989752, 0.01111681, 0.01454144, 0.02371501, 0.04906478, 0.1176128, 0.3012794");
                }
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("-0.001377063, -0.002598565, -0.006238089, -0.01574191, -0.04147341, -0.1103129, -0.2940169", \
                           "-0.001589054, -0.002779034, -0.006355624, -0.01580079, -0.04149856, -0.1103228, -0.2940206", \
                           "-0.001833406, -0.003021651, -0.006553096, -0.01591819, -0.04155224, -0.1103445, -0.294029", \
                           "-0.001998427, -0.003226441, -0.006787555, -0.01610796, -0.04165658, -0.1103902, -0.2940471", \
                           "-0.001963787, -0.003248413, -0.006913157, -0.01630637, -0.04181785, -0.1104748, -0.2940834", \
                           "-0.001496576, -0.002858899, -0.006677935, -0.01627451, -0.04192844, -0.1105795, -0.2941377", \
                           "6.002372e-05, -0.001431868, -0.005517263, -0.0154932, -0.04157152, -0.1105044, -0.2941392");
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
