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
    power_lut_template ("input_power_template") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("poly_sentry__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.004728767;
        leakage_power () {
            when : "!A";
            value : 9.92741e-06;
        }
        leakage_power () {
            when : "A";
            value : 0.009447607;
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
            capacitance : 0.002262982;
            rise_capacitance : 0.002361;
            fall_capacitance : 0.002164964;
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
                    values("0.02645083, 0.03344223, 0.05262862, 0.1000225, 0.2258021, 0.560783, 1.454026", \
                           "0.03099426, 0.03777342, 0.0568463, 0.1044924, 0.2306461, 0.5658623, 1.459212", \
                           "0.04297754, 0.04970208, 0.06826919, 0.1156802, 0.242105, 0.5776843, 1.471245", \
                           "0.06275012, 0.07298917, 0.09618763, 0.1432832, 0.2693105, 0.6051247, 1.498999", \
                           "0.09571498, 0.1106802, 0.1449534, 0.2076943, 0.3345284, 0.669646, 1.563623", \
                           "0.155926, 0.1763437, 0.2251041, 0.3176834, 0.4851833, 0.8211289, 1.71375", \
                           "0.276784, 0.3035599, 0.3687548, 0.4988357, 0.7456631, 1.173276, 2.063055");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.01190107, 0.01417613, 0.02036991, 0.03579559, 0.07701274, 0.1869949, 0.4803723", \
                           "0.01535284, 0.0181312, 0.02447677, 0.03994876, 0.08119913, 0.1911972, 0.4845811", \
                           "0.0187517, 0.02304396, 0.03257363, 0.04973802, 0.09095292, 0.2009474, 0.494332", \
                           "0.01979993, 0.02636578, 0.04105929, 0.06727493, 0.113749, 0.223517, 0.5168204", \
                           "0.01268024, 0.02254387, 0.04485158, 0.08514761, 0.1556899, 0.2765451, 0.569237", \
                           "-0.0175099, -0.002720834, 0.03073318, 0.09164774, 0.1996029, 0.3799128, 0.6914841", \
                           "-0.1068512, -0.08496994, -0.0350274, 0.05620095, 0.219114, 0.4943787, 0.9462161");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02292708, 0.03216618, 0.0587176, 0.1267813, 0.3101363, 0.8001919, 2.107754", \
                           "0.0229407, 0.03216278, 0.05871813, 0.1267813, 0.3101363, 0.8001919, 2.107753", \
                           "0.02743179, 0.03483802, 0.05893702, 0.1267806, 0.3101367, 0.8001919, 2.107753", \
                           "0.0411623, 0.04941989, 0.06892391, 0.1285427, 0.310139, 0.8001929, 2.107754", \
                           "0.06259343, 0.07430553, 0.1009872, 0.1532027, 0.3137782, 0.8001974, 2.107755", \
                           "0.09752595, 0.1142008, 0.1535828, 0.2257594, 0.3676649, 0.8050673, 2.107765", \
                           "0.16508, 0.1853116, 0.2377445, 0.3438746, 0.536568, 0.9158209, 2.111476");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.007116001, 0.009891185, 0.01789557, 0.0384458, 0.09387648, 0.2420522, 0.6374278", \
                           "0.009552471, 0.01158274, 0.01844971, 0.03844738, 0.09387702, 0.2420516, 0.6374276", \
                           "0.01514231, 0.01800639, 0.02484226, 0.04103323, 0.09387656, 0.2420521, 0.6374277", \
                           "0.02505584, 0.02931674, 0.03895533, 0.05709485, 0.1002752, 0.2420538, 0.6374283", \
                           "0.04248584, 0.04886608, 0.06341505, 0.08970423, 0.1379807, 0.2546874, 0.6374353", \
                           "0.07556729, 0.08467192, 0.1057005, 0.1450041, 0.2155442, 0.3391225, 0.6588711", \
                           "0.1423618, 0.1549758, 0.1847527, 0.2410483, 0.3460033, 0.5260055, 0.8391721");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.009324783, 0.01100571, 0.01563068, 0.02706473, 0.0574219, 0.1382828, 0.3539061", \
                           "0.009090218, 0.01072445, 0.01533454, 0.02684931, 0.05731266, 0.1382381, 0.3538906", \
                           "0.008994919, 0.01056821, 0.0150804, 0.02655985, 0.05711078, 0.1381382, 0.3538492", \
                           "0.009118578, 0.01063533, 0.01502996, 0.02635867, 0.0568512, 0.1379625, 0.3537651", \
                           "0.009699649, 0.01114602, 0.01539996, 0.02650873, 0.05674879, 0.1377594, 0.3536264", \
                           "0.01146117, 0.01276827, 0.01677461, 0.0275422, 0.05731307, 0.1378699, 0.3535348", \
                           "0.01629523, 0.01731553, 0.02077944, 0.03085877, 0.05978355, 0.1393143, 0.3540924");
                }
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("-0.001884854, -0.003315226, -0.007582651, -0.01873281, -0.04892993, -0.1297197, -0.3453161", \
                           "-0.00214415, -0.003538737, -0.007730268, -0.01880798, -0.04896253, -0.1297334, -0.3453223", \
                           "-0.002412719, -0.003816602, -0.007966382, -0.01895406, -0.04903102, -0.1297617, -0.3453337", \
                           "-0.002517039, -0.003986939, -0.008202946, -0.01916544, -0.04915243, -0.1298162, -0.3453556", \
                           "-0.002133162, -0.003730015, -0.008157706, -0.01929091, -0.04929455, -0.129897, -0.345391", \
                           "-0.0004396957, -0.002262127, -0.007137099, -0.0187898, -0.04917454, -0.1298994, -0.3454008", \
                           "0.004486624, 0.002364463, -0.003241575, -0.01610186, -0.04773471, -0.1292655, -0.3451318");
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

    cell ("poly_sentry__dffr_1") {
        area : 33.7824;
        cell_leakage_power : 0.04560506;
        leakage_power () {
            when : "!RESET_B&!CLK&!D&!Q";
            value : 0.04649899;
        }
        leakage_power () {
            when : "!RESET_B&!CLK&D&!Q";
            value : 0.04702751;
        }
        leakage_power () {
            when : "!RESET_B&CLK&!D&!Q";
            value : 0.03500741;
        }
        leakage_power () {
            when : "!RESET_B&CLK&D&!Q";
            value : 0.05357464;
        }
        leakage_power () {
            when : "RESET_B&!CLK&!D&!Q";
            value : 0.04650239;
        }
        leakage_power () {
            when : "RESET_B&!CLK&!D&Q";
            value : 0.04608973;
        }
        leakage_power () {
            when : "RESET_B&!CLK&D&!Q";
            value : 0.04702977;
        }
        leakage_power () {
            when : "RESET_B&!CLK&D&Q";
            value : 0.04661496;
        }
        leakage_power () {
            when : "RESET_B&CLK&!D&!Q";
            value : 0.03501433;
        }
        leakage_power () {
            when : "RESET_B&CLK&!D&Q";
            value : 0.03587964;
        }
        leakage_power () {
            when : "RESET_B&CLK&D&!Q";
            value : 0.05357454;
        }
        leakage_power () {
            when : "RESET_B&CLK&D&Q";
            value : 0.05444686;
        }
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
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
        pin ("CLK") {
            direction : "input";
            clock : true;
            capacitance : 0.004345928;
            rise_capacitance : 0.004403038;
            fall_capacitance : 0.004288818;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.01067822, 0.01061642, 0.01050729, 0.01034425, 0.01034849, 0.01097714, 0.01342929");
                }
                fall_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.03155633, 0.03141504, 0.03123172, 0.03111551, 0.03124673, 0.03208371, 0.03466282");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001618915;
            rise_capacitance : 0.001683523;
            fall_capacitance : 0.001554308;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.01170396, 0.01163557, 0.01155481, 0.01152741, 0.01171592, 0.01251779, 0.0148983");
                }
                fall_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.01515994, 0.01504199, 0.0149541, 0.0149379, 0.01511079, 0.01586123, 0.01805488");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.003141126;
            rise_capacitance : 0.00314959;
            fall_capacitance : 0.003132662;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("-0.004145077, -0.004139539, -0.00413971, -0.004137807, -0.00413426, -0.004127397, -0.004115445");
                }
                fall_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.00417708, 0.004187528, 0.004188763, 0.004189551, 0.004190397, 0.004191322, 0.004193113");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.18;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.2050228, 0.2135476, 0.2354648, 0.2855725, 0.4114096, 0.7399094, 1.613289", \
                           "0.2094157, 0.2179404, 0.2398582, 0.2899655, 0.4158033, 0.7443042, 1.617685", \
                           "0.220103, 0.2286281, 0.2505464, 0.3006542, 0.4264918, 0.7549934, 1.628375", \
                           "0.2462513, 0.2547699, 0.2766777, 0.3267745, 0.4526005, 0.7810912, 1.654461", \
                           "0.2936314, 0.3021282, 0.3240037, 0.3739923, 0.4997281, 0.8281784, 1.701532", \
                           "0.3326525, 0.3411381, 0.3630115, 0.413196, 0.5388348, 0.8672317, 1.740575", \
                           "0.3428723, 0.3513497, 0.3732143, 0.4233616, 0.5497822, 0.8780439, 1.751265");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.1627616, 0.1688422, 0.1830069, 0.2100427, 0.2644232, 0.3845122, 0.6876884", \
                           "0.1668055, 0.1728859, 0.1870521, 0.2140941, 0.2684754, 0.3885651, 0.6917415", \
                           "0.1756665, 0.1817441, 0.1959104, 0.2229597, 0.2773479, 0.39744, 0.7006163", \
                           "0.1898439, 0.1959125, 0.2100677, 0.237118, 0.2915121, 0.4116047, 0.714779", \
                           "0.2044996, 0.2105732, 0.2247507, 0.2518614, 0.3063687, 0.4265178, 0.7296885", \
                           "0.2101613, 0.2162142, 0.2303403, 0.2574669, 0.3119227, 0.4320443, 0.7352711", \
                           "0.1783289, 0.1844476, 0.1987057, 0.2259342, 0.2808723, 0.4010115, 0.7040988");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.04224941, 0.05109201, 0.07598269, 0.1398757, 0.3155157, 0.7928261, 2.07262", \
                           "0.04225523, 0.05109237, 0.07598084, 0.1398747, 0.3155169, 0.7928258, 2.07262", \
                           "0.04224832, 0.05108293, 0.07597202, 0.1398735, 0.3155149, 0.7928249, 2.07262", \
                           "0.04217164, 0.05100107, 0.07590255, 0.1398085, 0.3154784, 0.7928174, 2.072619", \
                           "0.04186076, 0.05072269, 0.07563164, 0.1395738, 0.3153397, 0.7927939, 2.072617", \
                           "0.04177964, 0.05065872, 0.07561211, 0.1396187, 0.3153262, 0.7927631, 2.072625", \
                           "0.04177551, 0.0506254, 0.07562816, 0.1397012, 0.3155943, 0.7928345, 2.07259");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.03158016, 0.03555139, 0.04538324, 0.06727143, 0.1216753, 0.2683435, 0.6782498", \
                           "0.03159197, 0.03556432, 0.04536994, 0.06725871, 0.1216671, 0.2683467, 0.6782491", \
                           "0.031593, 0.03556509, 0.04537138, 0.06725994, 0.121667, 0.2683468, 0.6782496", \
                           "0.0315713, 0.03555266, 0.04537306, 0.06725693, 0.1216637, 0.2683398, 0.6782496", \
                           "0.03166108, 0.03569533, 0.04559089, 0.06750537, 0.1218784, 0.2684211, 0.6782656", \
                           "0.03167228, 0.03569726, 0.04566904, 0.06790835, 0.1219654, 0.2685331, 0.6783689", \
                           "0.03237184, 0.03639095, 0.04619967, 0.06850384, 0.1238804, 0.2691498, 0.6785612");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02886824, 0.03042182, 0.03488855, 0.04629926, 0.07681107, 0.1578534, 0.373597", \
                           "0.02897366, 0.0305272, 0.03499373, 0.04640454, 0.07691611, 0.1579603, 0.3737039", \
                           "0.02937725, 0.03093095, 0.03539759, 0.04680891, 0.07732074, 0.1583643, 0.3741078", \
                           "0.03012218, 0.03167661, 0.03614565, 0.04756121, 0.07807589, 0.1591178, 0.3748574", \
                           "0.03100497, 0.03256304, 0.03703815, 0.04845902, 0.0789742, 0.1600088, 0.3757461", \
                           "0.03228151, 0.03383953, 0.03831866, 0.04975338, 0.08026089, 0.161293, 0.3770294", \
                           "0.03446114, 0.03601772, 0.04049251, 0.05193217, 0.08221653, 0.1632077, 0.3791568");
                }
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02486088, 0.02340865, 0.01920941, 0.008240786, -0.02176752, -0.102424, -0.3179286", \
                           "0.0248155, 0.0233702, 0.01916463, 0.008203727, -0.02181131, -0.1024608, -0.3179661", \
                           "0.02462434, 0.02316822, 0.01897195, 0.008006661, -0.02199966, -0.1026565, -0.318166", \
                           "0.0243385, 0.02288233, 0.0186822, 0.007717141, -0.0222825, -0.1029376, -0.3184474", \
                           "0.02419754, 0.02274019, 0.01853235, 0.007568203, -0.02242872, -0.1030827, -0.318595", \
                           "0.02465599, 0.02319011, 0.01897097, 0.008002544, -0.02198406, -0.1026299, -0.3181469", \
                           "0.02653176, 0.02505189, 0.02080539, 0.009823387, -0.02013227, -0.1007702, -0.3162908");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.175337, 0.1820481, 0.1975312, 0.226823, 0.2801438, 0.3960769, 0.6983618", \
                           "0.1803355, 0.1870507, 0.20254, 0.2318433, 0.2851681, 0.4011019, 0.7033863", \
                           "0.1926121, 0.1993306, 0.2148121, 0.2441189, 0.2974526, 0.4133882, 0.7156724", \
                           "0.2220989, 0.2288058, 0.2442558, 0.2735447, 0.3268854, 0.4428313, 0.7451181", \
                           "0.292472, 0.2991298, 0.3144776, 0.34368, 0.3970896, 0.5130877, 0.8153976", \
                           "0.4397781, 0.4471719, 0.4641183, 0.4953606, 0.5499279, 0.6660442, 0.968316", \
                           "0.6810047, 0.6900752, 0.7110525, 0.7493061, 0.8078848, 0.9248634, 1.227102");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.03809121, 0.04184037, 0.05140362, 0.07129635, 0.118698, 0.2626333, 0.6760895", \
                           "0.03809387, 0.04183899, 0.05140039, 0.07129058, 0.1186927, 0.2626337, 0.6760896", \
                           "0.03806922, 0.04183286, 0.05140663, 0.07128946, 0.1186941, 0.2626344, 0.6760891", \
                           "0.03802646, 0.04178515, 0.05137439, 0.07127921, 0.1186902, 0.2626372, 0.6760913", \
                           "0.03780497, 0.04165655, 0.05144805, 0.07143018, 0.1187954, 0.2626722, 0.6761051", \
                           "0.04527444, 0.04901184, 0.05851826, 0.07740239, 0.1214377, 0.2630818, 0.6761517", \
                           "0.06160474, 0.06593243, 0.07685314, 0.09400893, 0.1314199, 0.2657842, 0.6768561");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.03433213, 0.0328166, 0.0285242, 0.01750953, -0.01247265, -0.09307374, -0.3085165", \
                           "0.03423527, 0.0327201, 0.02842881, 0.01741725, -0.01256295, -0.09316493, -0.3086089", \
                           "0.03410628, 0.03259031, 0.02829811, 0.0172895, -0.01268716, -0.0932893, -0.3087346", \
                           "0.03398685, 0.03246918, 0.02816996, 0.01715384, -0.01281549, -0.09341151, -0.3088552", \
                           "0.03394397, 0.03241898, 0.02809835, 0.01705401, -0.01289965, -0.09345944, -0.308885", \
                           "0.03443155, 0.03285351, 0.02844074, 0.01732336, -0.01267574, -0.09320104, -0.308592", \
                           "0.03644182, 0.03476615, 0.03018306, 0.01886421, -0.01119468, -0.09181445, -0.307188");
                }
            }
        }
    }
}
