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
    power_lut_template ("input_power_template") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("poly_sentry__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.005194681;
        leakage_power () {
            when : "!A";
            value : 0.00658049;
        }
        leakage_power () {
            when : "A";
            value : 0.003808873;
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
            capacitance : 0.002120844;
            rise_capacitance : 0.002181381;
            fall_capacitance : 0.002060306;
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
                    values("0.04302863, 0.0533811, 0.08188619, 0.1531958, 0.3438905, 0.8528054, 2.210363", \
                           "0.04798827, 0.05842062, 0.08725905, 0.159002, 0.3500003, 0.8590611, 2.216678", \
                           "0.06151641, 0.07178321, 0.1006214, 0.1727658, 0.3642537, 0.8736091, 2.231358", \
                           "0.09381841, 0.1049601, 0.1333488, 0.2053923, 0.3973268, 0.9071639, 2.265179", \
                           "0.1492777, 0.1679221, 0.2085877, 0.2831749, 0.4749279, 0.9852166, 2.343674", \
                           "0.2387994, 0.2700504, 0.3379031, 0.4532202, 0.6560735, 1.166082, 2.524931", \
                           "0.3837969, 0.4349361, 0.5475235, 0.7396757, 1.05207, 1.584591, 2.942871");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02248419, 0.02699538, 0.03947253, 0.07084896, 0.1549365, 0.3794515, 0.9784043", \
                           "0.02750976, 0.032126, 0.04476522, 0.07626907, 0.1604243, 0.3849682, 0.9839324", \
                           "0.03908949, 0.04438254, 0.05714972, 0.08883928, 0.1731237, 0.3977285, 0.9967176", \
                           "0.05655785, 0.06511148, 0.08398661, 0.1180131, 0.2024206, 0.4271125, 1.026142", \
                           "0.08002145, 0.09397165, 0.1246422, 0.177954, 0.2707648, 0.4953983, 1.094429", \
                           "0.105914, 0.1290328, 0.1795135, 0.2662336, 0.4109965, 0.6535961, 1.25219", \
                           "0.1187212, 0.1571718, 0.2410898, 0.3841617, 0.6190921, 0.9886153, 1.616512");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.03724018, 0.05085406, 0.09004002, 0.1905649, 0.461439, 1.185445, 3.117246", \
                           "0.03723821, 0.05085155, 0.09003812, 0.1905649, 0.4614391, 1.185445, 3.117247", \
                           "0.03724343, 0.05085272, 0.09003989, 0.1905647, 0.4614389, 1.185445, 3.117246", \
                           "0.04702917, 0.05714975, 0.09126642, 0.190568, 0.4614404, 1.185445, 3.117247", \
                           "0.07770204, 0.08928686, 0.1161, 0.1971147, 0.4614451, 1.185448, 3.117248", \
                           "0.1324274, 0.1501496, 0.189264, 0.2613155, 0.4766577, 1.185462, 3.117256", \
                           "0.2251945, 0.2555054, 0.3196862, 0.4279623, 0.621276, 1.211229, 3.117292");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.01568806, 0.02135017, 0.03774651, 0.07988735, 0.193517, 0.4972754, 1.307784", \
                           "0.0156562, 0.02134926, 0.03774441, 0.07988791, 0.1935179, 0.4972752, 1.307784", \
                           "0.0195759, 0.02390144, 0.03832624, 0.07988618, 0.1935179, 0.4972751, 1.307784", \
                           "0.03233407, 0.03763948, 0.05003036, 0.08365456, 0.19352, 0.4972766, 1.307784", \
                           "0.05593611, 0.06379918, 0.08174667, 0.1153638, 0.2034815, 0.4972846, 1.307788", \
                           "0.09975052, 0.1121, 0.1392179, 0.188098, 0.2775916, 0.5165071, 1.307801", \
                           "0.1801106, 0.200694, 0.2444114, 0.3190247, 0.4491319, 0.6785581, 1.338118");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.006720429, 0.007817403, 0.01085102, 0.01846384, 0.03884661, 0.0932591, 0.2384144", \
                           "0.006551573, 0.007660182, 0.01073595, 0.01840124, 0.03882002, 0.09324948, 0.2384127", \
                           "0.006393021, 0.007485949, 0.0105671, 0.01828304, 0.03876022, 0.09322361, 0.2384028", \
                           "0.006294594, 0.007360184, 0.01040148, 0.01811514, 0.03864907, 0.09317072, 0.2383804", \
                           "0.006281549, 0.00732131, 0.01030964, 0.01796239, 0.03848879, 0.09306968, 0.2383321", \
                           "0.006414459, 0.007426651, 0.01035851, 0.0179241, 0.03835824, 0.09292686, 0.2382442", \
                           "0.006888262, 0.00785999, 0.01071076, 0.01815284, 0.03842064, 0.09284331, 0.2381305");
                }
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("-0.0009293264, -0.00191153, -0.004811398, -0.01233812, -0.03267844, -0.08707365, -0.2322236", \
                           "-0.001067109, -0.002020381, -0.004875848, -0.01236867, -0.03269114, -0.0870789, -0.232226", \
                           "-0.00126179, -0.002196954, -0.005000168, -0.0124352, -0.03271995, -0.08709042, -0.2322306", \
                           "-0.001448085, -0.002395579, -0.005185176, -0.01255776, -0.03277992, -0.08711533, -0.2322404", \
                           "-0.001534587, -0.002520101, -0.005361274, -0.01273194, -0.03288922, -0.08716641, -0.2322613", \
                           "-0.001435845, -0.00246328, -0.005390477, -0.01285752, -0.03303017, -0.08725217, -0.2323001", \
                           "-0.0009446608, -0.002025194, -0.005065576, -0.0127043, -0.03305155, -0.08732785, -0.2323487");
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
        cell_leakage_power : 0.0296095;
        leakage_power () {
            when : "!RESET_B&!CLK&!D&!Q";
            value : 0.02563096;
        }
        leakage_power () {
            when : "!RESET_B&!CLK&D&!Q";
            value : 0.02893639;
        }
        leakage_power () {
            when : "!RESET_B&CLK&!D&!Q";
            value : 0.0263832;
        }
        leakage_power () {
            when : "!RESET_B&CLK&D&!Q";
            value : 0.02829997;
        }
        leakage_power () {
            when : "RESET_B&!CLK&!D&!Q";
            value : 0.02564232;
        }
        leakage_power () {
            when : "RESET_B&!CLK&!D&Q";
            value : 0.03095558;
        }
        leakage_power () {
            when : "RESET_B&!CLK&D&!Q";
            value : 0.0289383;
        }
        leakage_power () {
            when : "RESET_B&!CLK&D&Q";
            value : 0.03373136;
        }
        leakage_power () {
            when : "RESET_B&CLK&!D&!Q";
            value : 0.02640308;
        }
        leakage_power () {
            when : "RESET_B&CLK&!D&Q";
            value : 0.03533822;
        }
        leakage_power () {
            when : "RESET_B&CLK&D&!Q";
            value : 0.02832266;
        }
        leakage_power () {
            when : "RESET_B&CLK&D&Q";
            value : 0.03673194;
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
            capacitance : 0.004208014;
            rise_capacitance : 0.004246478;
            fall_capacitance : 0.00416955;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.007398238, 0.007371801, 0.00732561, 0.007240261, 0.007100386, 0.006994918, 0.0070586");
                }
                fall_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.0211928, 0.02115851, 0.02108637, 0.02098638, 0.02088263, 0.02081715, 0.02089825");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001495555;
            rise_capacitance : 0.001530256;
            fall_capacitance : 0.001460853;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.008315383, 0.008282874, 0.008229656, 0.008167477, 0.00810601, 0.008064985, 0.008107846");
                }
                fall_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.01060949, 0.01054279, 0.01047245, 0.01040827, 0.01035544, 0.01032938, 0.01038822");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.003028441;
            rise_capacitance : 0.003036769;
            fall_capacitance : 0.003020112;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("-0.002587449, -0.002588289, -0.002588246, -0.002585952, -0.002581201, -0.002571993, -0.002556181");
                }
                fall_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.002662692, 0.002667198, 0.002667588, 0.002667344, 0.002666562, 0.002665108, 0.002664484");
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
                    values("0.5122952, 0.5274281, 0.5652171, 0.6473962, 0.8443734, 1.345969, 2.673632", \
                           "0.5181069, 0.5332385, 0.5710281, 0.6532076, 0.8501836, 1.35178, 2.679445", \
                           "0.5314963, 0.5466288, 0.5844191, 0.6665991, 0.8635748, 1.365171, 2.692842", \
                           "0.5628145, 0.5779484, 0.6157409, 0.6979229, 0.8948976, 1.396494, 2.724172", \
                           "0.6375745, 0.65271, 0.6905032, 0.7726751, 0.969633, 1.471215, 2.798902", \
                           "0.7941584, 0.8092595, 0.846997, 0.9291444, 1.125978, 1.627488, 2.955163", \
                           "1.019799, 1.034871, 1.072546, 1.154632, 1.351728, 1.853101, 3.180758");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.3860795, 0.3983666, 0.4268968, 0.4811155, 0.589695, 0.830323, 1.441167", \
                           "0.391733, 0.4040231, 0.4325549, 0.4867768, 0.5953574, 0.8359842, 1.446828", \
                           "0.4043006, 0.4165885, 0.4451248, 0.4993514, 0.607934, 0.8485595, 1.459401", \
                           "0.4324587, 0.4447394, 0.4732654, 0.5274947, 0.6360843, 0.8767092, 1.487548", \
                           "0.4920856, 0.5043548, 0.5328545, 0.5870674, 0.6956679, 0.9362873, 1.547114", \
                           "0.588206, 0.6004884, 0.6290064, 0.6832526, 0.7919174, 1.03254, 1.643336", \
                           "0.7245153, 0.7367061, 0.7650356, 0.8190963, 0.9278829, 1.168527, 1.779362");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.07768938, 0.09136308, 0.1289471, 0.2230072, 0.4794761, 1.180249, 3.070486", \
                           "0.07768821, 0.09137073, 0.1289505, 0.22301, 0.4794775, 1.180248, 3.070486", \
                           "0.07769708, 0.0913722, 0.1289531, 0.2230133, 0.4794796, 1.180249, 3.070486", \
                           "0.07769611, 0.09137926, 0.1289582, 0.2230181, 0.4794814, 1.180248, 3.070485", \
                           "0.07770149, 0.09139029, 0.1290032, 0.2230241, 0.4794737, 1.180242, 3.070485", \
                           "0.07750898, 0.09118243, 0.1287964, 0.2229077, 0.4793338, 1.180189, 3.070473", \
                           "0.07729687, 0.09097764, 0.128561, 0.2228173, 0.4793659, 1.180196, 3.070506");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.06527067, 0.07284863, 0.09181185, 0.1345212, 0.2421336, 0.5356577, 1.357597", \
                           "0.06527606, 0.0728474, 0.09180673, 0.1345193, 0.2421285, 0.5356593, 1.357597", \
                           "0.0652697, 0.07283877, 0.09179798, 0.1345137, 0.2421293, 0.5356587, 1.357596", \
                           "0.06526202, 0.0728374, 0.09179983, 0.134515, 0.2421267, 0.5356576, 1.357596", \
                           "0.06521427, 0.07281212, 0.09187097, 0.1345479, 0.2421406, 0.5356569, 1.357597", \
                           "0.06540608, 0.07300059, 0.09209878, 0.1349836, 0.2423212, 0.5356929, 1.357598", \
                           "0.06512762, 0.0727354, 0.09178709, 0.1346414, 0.2430823, 0.5359681, 1.357779");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.01900855, 0.02006702, 0.02309361, 0.0307928, 0.05134407, 0.1059163, 0.2511707", \
                           "0.01904968, 0.02010813, 0.02313469, 0.03083366, 0.05138486, 0.1059559, 0.2512119", \
                           "0.01913573, 0.02019398, 0.02322029, 0.03091912, 0.05146984, 0.106041, 0.2512984", \
                           "0.01937556, 0.0204334, 0.02345951, 0.03115786, 0.05170792, 0.1062796, 0.251537", \
                           "0.01986121, 0.02091923, 0.02394429, 0.03164183, 0.05219075, 0.1067606, 0.2520193", \
                           "0.02046077, 0.02151809, 0.0245428, 0.03224126, 0.05278851, 0.1073545, 0.2526141", \
                           "0.02127117, 0.0223276, 0.02535003, 0.03304165, 0.05357956, 0.1081424, 0.2533999");
                }
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.01670152, 0.01573594, 0.01293408, 0.005601206, -0.01453648, -0.06878749, -0.2138311", \
                           "0.01670566, 0.01574517, 0.01293863, 0.005610802, -0.01453191, -0.06877852, -0.2138225", \
                           "0.01668582, 0.01571805, 0.01291827, 0.005585626, -0.01455251, -0.06880479, -0.2138515", \
                           "0.01656701, 0.01560072, 0.01279828, 0.005463864, -0.01467313, -0.06892684, -0.2139738", \
                           "0.01636567, 0.01539768, 0.01259027, 0.005252717, -0.01488421, -0.06913866, -0.2141879", \
                           "0.01618911, 0.01521804, 0.01240232, 0.00505738, -0.01507828, -0.06933236, -0.2143867", \
                           "0.01615909, 0.01518147, 0.01235397, 0.00499288, -0.01513986, -0.06939235, -0.2144531");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.4025661, 0.4156955, 0.4460366, 0.5038076, 0.6153424, 0.8506519, 1.459989", \
                           "0.4086025, 0.4217335, 0.4520831, 0.5098622, 0.6214019, 0.8567104, 1.466045", \
                           "0.4231431, 0.4362741, 0.4666317, 0.5244285, 0.635982, 0.8712895, 1.480619", \
                           "0.457357, 0.4704914, 0.5008456, 0.5586519, 0.6702282, 0.9055387, 1.51486", \
                           "0.5380794, 0.5511988, 0.5815212, 0.6392932, 0.7508909, 0.9862231, 1.595536", \
                           "0.7267674, 0.7398354, 0.7700386, 0.8276296, 0.939235, 1.174651, 1.783991", \
                           "1.149991, 1.164101, 1.196161, 1.255879, 1.368661, 1.604286, 2.213653");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.07378959, 0.08102253, 0.09984127, 0.1432262, 0.2429371, 0.5280021, 1.353879", \
                           "0.07379389, 0.08102646, 0.09984805, 0.1432259, 0.2429353, 0.5280029, 1.353878", \
                           "0.07379289, 0.08103759, 0.09984783, 0.1432221, 0.2429304, 0.5280032, 1.353878", \
                           "0.07380763, 0.0810492, 0.09985572, 0.1432216, 0.2429232, 0.528002, 1.353879", \
                           "0.07379628, 0.0810558, 0.09994176, 0.1432904, 0.2429576, 0.5280157, 1.353882", \
                           "0.07357287, 0.08088254, 0.09990741, 0.1435088, 0.2431321, 0.5280899, 1.3539", \
                           "0.08277276, 0.08967002, 0.1075883, 0.1490255, 0.2458115, 0.5284876, 1.353942");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02291595, 0.02192514, 0.01907808, 0.01171772, -0.008390511, -0.06258083, -0.2075686", \
                           "0.02288712, 0.02189644, 0.01904951, 0.01169075, -0.008416847, -0.06260769, -0.2075962", \
                           "0.02284425, 0.02185321, 0.01900645, 0.01164948, -0.008456332, -0.06264779, -0.2076377", \
                           "0.02278801, 0.02179648, 0.01894911, 0.01159214, -0.00850988, -0.06270125, -0.2076934", \
                           "0.02272395, 0.02173211, 0.01888174, 0.01151857, -0.00858157, -0.06276782, -0.2077611", \
                           "0.02266098, 0.02166536, 0.01880122, 0.01141246, -0.008694526, -0.06286072, -0.2078413", \
                           "0.02266478, 0.02165192, 0.01875318, 0.01131976, -0.008829996, -0.06296974, -0.2079127");
                }
            }
        }
    }
}
