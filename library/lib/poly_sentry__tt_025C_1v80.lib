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
        cell_leakage_power : 0.001459645;
        leakage_power () {
            when : "!A";
            value : 0.0002083412;
        }
        leakage_power () {
            when : "A";
            value : 0.002710949;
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
            capacitance : 0.002329822;
            rise_capacitance : 0.002400311;
            fall_capacitance : 0.002259333;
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
                    values("0.02876256, 0.03585696, 0.05523843, 0.103219, 0.2309095, 0.5712818, 1.479056", \
                           "0.03382624, 0.04081883, 0.06027896, 0.1085963, 0.2366134, 0.577164, 1.485016", \
                           "0.04727887, 0.05401072, 0.07317137, 0.1215418, 0.2499397, 0.5908089, 1.498821", \
                           "0.07275673, 0.08273823, 0.1047778, 0.1526504, 0.2810742, 0.6223205, 1.53062", \
                           "0.1141805, 0.1301499, 0.1652016, 0.2265072, 0.3546352, 0.6958466, 1.604474", \
                           "0.1829979, 0.2080228, 0.2638676, 0.3613808, 0.5263391, 0.8668918, 1.775282", \
                           "0.305745, 0.3427077, 0.4277895, 0.5817702, 0.8437136, 1.263819, 2.170104");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.01566427, 0.01872391, 0.02708666, 0.04794887, 0.1037195, 0.2525555, 0.6495841", \
                           "0.02023278, 0.02330896, 0.031772, 0.05274344, 0.1085812, 0.2574473, 0.6544882", \
                           "0.02755827, 0.03230734, 0.04280028, 0.0639299, 0.1198522, 0.2687671, 0.665829", \
                           "0.03580124, 0.04329123, 0.05987897, 0.08907532, 0.1459613, 0.2948732, 0.6919445", \
                           "0.04168306, 0.05358561, 0.0799183, 0.1261097, 0.2051262, 0.3557333, 0.7526251", \
                           "0.03465825, 0.0534976, 0.09531207, 0.1686458, 0.2932065, 0.4953476, 0.8931842", \
                           "-0.01220861, 0.01712437, 0.08272914, 0.1987628, 0.3960747, 0.7134774, 1.219049");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02387913, 0.03305609, 0.05949625, 0.1273524, 0.3102162, 0.7989981, 2.103172", \
                           "0.0238702, 0.03305473, 0.05949655, 0.1273533, 0.3102187, 0.7989976, 2.103171", \
                           "0.02634658, 0.03416638, 0.05949266, 0.1273543, 0.3102188, 0.7989988, 2.103171", \
                           "0.040433, 0.04723547, 0.06642329, 0.1277458, 0.3102214, 0.7989996, 2.103172", \
                           "0.06560952, 0.07585405, 0.09905846, 0.1475305, 0.3112643, 0.7990005, 2.103174", \
                           "0.1074945, 0.1241978, 0.1602692, 0.2232538, 0.3553237, 0.799856, 2.103174", \
                           "0.1755556, 0.2017399, 0.2605626, 0.3612358, 0.529991, 0.8879908, 2.103188");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.009763219, 0.01350482, 0.02427802, 0.05192356, 0.1264237, 0.3255554, 0.8568853", \
                           "0.01064511, 0.0138977, 0.02426833, 0.05192408, 0.1264241, 0.325556, 0.8568854", \
                           "0.0167425, 0.01993105, 0.0278598, 0.05236644, 0.1264251, 0.3255566, 0.8568857", \
                           "0.02792363, 0.03250373, 0.04302942, 0.06352248, 0.127832, 0.3255588, 0.856886", \
                           "0.04797369, 0.05509182, 0.07086508, 0.09935359, 0.1542848, 0.3278145, 0.8568923", \
                           "0.08364084, 0.09489073, 0.1195245, 0.1627697, 0.2388353, 0.3840932, 0.8588736", \
                           "0.1485749, 0.1662848, 0.2051886, 0.2728423, 0.3884491, 0.5826664, 0.970321");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.008282812, 0.00971127, 0.01362341, 0.02332409, 0.04916022, 0.1180442, 0.3017665", \
                           "0.008050378, 0.009461228, 0.01339928, 0.02318124, 0.04909218, 0.1180157, 0.3017542", \
                           "0.007893394, 0.009260793, 0.01314962, 0.02295683, 0.04895875, 0.1179545, 0.301731", \
                           "0.007851845, 0.009177741, 0.01298642, 0.02271863, 0.04874717, 0.1178355, 0.3016767", \
                           "0.007990794, 0.009276485, 0.0130023, 0.02260958, 0.04853176, 0.1176464, 0.3015722", \
                           "0.008533219, 0.009763853, 0.01337939, 0.02282319, 0.04852533, 0.1174826, 0.3014174", \
                           "0.01011806, 0.01123909, 0.01465447, 0.02381814, 0.04915674, 0.1176931, 0.3013597");
                }
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("-0.001506627, -0.002719463, -0.006349455, -0.01584797, -0.04157738, -0.1104158, -0.2941195", \
                           "-0.001730986, -0.002912009, -0.006475363, -0.01591101, -0.04160402, -0.1104264, -0.2941234", \
                           "-0.001984414, -0.003166369, -0.00668495, -0.01603613, -0.04166133, -0.1104496, -0.2941324", \
                           "-0.002151333, -0.003376723, -0.006930351, -0.01623721, -0.0417724, -0.1104982, -0.2941517", \
                           "-0.002111269, -0.003396038, -0.007059058, -0.01644551, -0.0419436, -0.1105885, -0.2941905", \
                           "-0.001625128, -0.002990569, -0.006813848, -0.01641228, -0.04206136, -0.1107008, -0.294249", \
                           "-1.718838e-05, -0.001516036, -0.00561382, -0.01560395, -0.0416927, -0.1106264, -0.2942537");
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
