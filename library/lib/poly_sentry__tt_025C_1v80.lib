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
    power_lut_template ("input_power_template") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("poly_sentry__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.00145961;
        leakage_power () {
            when : "!A";
            value : 0.0002081725;
        }
        leakage_power () {
            when : "A";
            value : 0.002711047;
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
            capacitance : 0.002187536;
            rise_capacitance : 0.002265044;
            fall_capacitance : 0.002110028;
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
                    values("0.03147039, 0.03931886, 0.06079241, 0.1140578, 0.2559384, 0.6342181, 1.64313", \
                           "0.03635533, 0.04411835, 0.06570514, 0.1193379, 0.2615595, 0.6400229, 1.649014", \
                           "0.04955543, 0.05706199, 0.07836381, 0.1320871, 0.2747217, 0.653518, 1.662675", \
                           "0.07571676, 0.08623365, 0.1095501, 0.1627897, 0.3054928, 0.6846973, 1.694155", \
                           "0.1180422, 0.1347165, 0.1714869, 0.2362263, 0.3782374, 0.7574583, 1.767275", \
                           "0.1881531, 0.2141081, 0.2722507, 0.3744045, 0.5485843, 0.9267347, 1.936386", \
                           "0.3130205, 0.3511184, 0.4391643, 0.5993535, 0.8737714, 1.319563, 2.327269");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.01583647, 0.01893505, 0.02740916, 0.04858382, 0.1052281, 0.2564159, 0.6597271", \
                           "0.02040816, 0.02353422, 0.032112, 0.05338563, 0.1100873, 0.2613004, 0.6646217", \
                           "0.02785161, 0.03262512, 0.04316632, 0.06458042, 0.1213573, 0.2726117, 0.6759507", \
                           "0.03621185, 0.04375869, 0.06043972, 0.08981179, 0.1474535, 0.2986976, 0.7020402", \
                           "0.04222795, 0.05419334, 0.08069124, 0.1271948, 0.2067615, 0.359499, 0.7626591", \
                           "0.03533305, 0.05426264, 0.09630599, 0.1701213, 0.2955851, 0.4992481, 0.9030592", \
                           "-0.01164817, 0.01784527, 0.08384025, 0.2006346, 0.3993187, 0.7190295, 1.228658");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02708705, 0.03743654, 0.06721732, 0.1435994, 0.3493932, 0.8994332, 2.367052", \
                           "0.02708457, 0.03743582, 0.06721661, 0.1436, 0.3493931, 0.8994332, 2.367052", \
                           "0.02909112, 0.03818308, 0.06721879, 0.1435991, 0.3493932, 0.8994331, 2.367052", \
                           "0.04318636, 0.05038663, 0.07309803, 0.1436566, 0.3493946, 0.899434, 2.367052", \
                           "0.06857705, 0.07963639, 0.1051727, 0.1612227, 0.349705, 0.8994373, 2.367054", \
                           "0.1111078, 0.1287005, 0.1671243, 0.2357983, 0.388572, 0.8994776, 2.367059", \
                           "0.1798829, 0.2071995, 0.2688889, 0.3757903, 0.5595113, 0.9751573, 2.367097");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.01014413, 0.01392789, 0.02488786, 0.05308175, 0.1291042, 0.3323301, 0.8745941", \
                           "0.01097212, 0.01430079, 0.02487386, 0.0530819, 0.1291041, 0.3323302, 0.8745941", \
                           "0.0169862, 0.02021632, 0.02835852, 0.05348644, 0.1291031, 0.3323301, 0.8745942", \
                           "0.02820348, 0.03282433, 0.04345155, 0.06443605, 0.1304167, 0.3323322, 0.8745951", \
                           "0.04843252, 0.05554985, 0.07139275, 0.1001854, 0.1564344, 0.3343882, 0.8745975", \
                           "0.08441042, 0.0956692, 0.120378, 0.1639357, 0.2409611, 0.3897186, 0.8762633", \
                           "0.1499626, 0.1677014, 0.2066915, 0.2746165, 0.3912209, 0.5878594, 0.9855845");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.008233587, 0.009652097, 0.01354817, 0.02323482, 0.04906284, 0.1179431, 0.3016638", \
                           "0.008005936, 0.009411811, 0.01333803, 0.02310393, 0.0490022, 0.1179197, 0.3016548", \
                           "0.007847377, 0.009213223, 0.01309687, 0.0228919, 0.04887817, 0.1178636, 0.3016328", \
                           "0.007802894, 0.009127901, 0.01293531, 0.02266266, 0.04867913, 0.1177518, 0.301584", \
                           "0.007936182, 0.009222327, 0.01294815, 0.02255491, 0.04847229, 0.1175751, 0.3014883", \
                           "0.008464973, 0.009697702, 0.01331579, 0.02276152, 0.04846525, 0.117418, 0.3013426", \
                           "0.01001232, 0.0111386, 0.01456309, 0.0237357, 0.04907948, 0.1176245, 0.3012921");
                }
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("-0.001409609, -0.002634577, -0.006282967, -0.01579496, -0.04153145, -0.1103726, -0.2940771", \
                           "-0.001619572, -0.002809991, -0.006393735, -0.01584924, -0.04155423, -0.110382, -0.2940812", \
                           "-0.001871827, -0.003055858, -0.006586286, -0.01596018, -0.04160423, -0.1104023, -0.2940893", \
                           "-0.002050142, -0.003273035, -0.006824831, -0.01614362, -0.04170191, -0.1104445, -0.294106", \
                           "-0.002022269, -0.003305272, -0.006962715, -0.01634443, -0.04185531, -0.1105225, -0.2941391", \
                           "-0.001550484, -0.002914565, -0.006734142, -0.01632389, -0.04196537, -0.1106183, -0.294187", \
                           "2.593314e-05, -0.001469921, -0.005562619, -0.01554432, -0.04161739, -0.1105389, -0.2941784");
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
        cell_leakage_power : 0.01835115;
        leakage_power () {
            when : "!RESET_B&!CLK&!D&!Q";
            value : 0.01792147;
        }
        leakage_power () {
            when : "!RESET_B&!CLK&D&!Q";
            value : 0.01952501;
        }
        leakage_power () {
            when : "!RESET_B&CLK&!D&!Q";
            value : 0.01226382;
        }
        leakage_power () {
            when : "!RESET_B&CLK&D&!Q";
            value : 0.02036906;
        }
        leakage_power () {
            when : "RESET_B&!CLK&!D&!Q";
            value : 0.01797261;
        }
        leakage_power () {
            when : "RESET_B&!CLK&!D&Q";
            value : 0.01943761;
        }
        leakage_power () {
            when : "RESET_B&!CLK&D&!Q";
            value : 0.01957851;
        }
        leakage_power () {
            when : "RESET_B&!CLK&D&Q";
            value : 0.02091936;
        }
        leakage_power () {
            when : "RESET_B&CLK&!D&!Q";
            value : 0.01234697;
        }
        leakage_power () {
            when : "RESET_B&CLK&!D&Q";
            value : 0.01572339;
        }
        leakage_power () {
            when : "RESET_B&CLK&D&!Q";
            value : 0.02044896;
        }
        leakage_power () {
            when : "RESET_B&CLK&D&Q";
            value : 0.02370704;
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
            capacitance : 0.004279544;
            rise_capacitance : 0.004326442;
            fall_capacitance : 0.004232647;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.00924523, 0.009201145, 0.009120922, 0.008975281, 0.008829345, 0.008886506, 0.00953591");
                }
                fall_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.02687179, 0.02678612, 0.02664735, 0.02650803, 0.02642623, 0.02656842, 0.02728396");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001571;
            rise_capacitance : 0.001631867;
            fall_capacitance : 0.001510133;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.01025404, 0.01019603, 0.01011898, 0.01004559, 0.01001559, 0.01015007, 0.01075464");
                }
                fall_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.01318134, 0.01308014, 0.01298888, 0.01292168, 0.01290737, 0.01306067, 0.01366478");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.003091322;
            rise_capacitance : 0.003099958;
            fall_capacitance : 0.003082686;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("-0.003417092, -0.00341665, -0.003416759, -0.003414682, -0.003410537, -0.003402472, -0.003388423");
                }
                fall_power ("input_power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    values("0.003468209, 0.003475235, 0.003476298, 0.003477025, 0.003477897, 0.0034789, 0.003480693");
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
                    values("0.3003323, 0.3107541, 0.3370965, 0.3957101, 0.5393879, 0.9100934, 1.893783", \
                           "0.3053732, 0.3157951, 0.3421375, 0.4007515, 0.5444294, 0.9151362, 1.898827", \
                           "0.3171701, 0.327592, 0.3539356, 0.4125497, 0.556228, 0.9269362, 1.91063", \
                           "0.3453795, 0.355802, 0.3821459, 0.4407596, 0.5844345, 0.9551417, 1.938838", \
                           "0.4106541, 0.4210616, 0.4473788, 0.505921, 0.649526, 1.020195, 2.003882", \
                           "0.4978885, 0.5082673, 0.5345458, 0.5931472, 0.7366082, 1.107214, 2.09089", \
                           "0.5890761, 0.5994467, 0.6257083, 0.6843089, 0.8283547, 1.198903, 2.182509");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.2334665, 0.2416645, 0.2607219, 0.2970777, 0.3702901, 0.5331143, 0.9466832", \
                           "0.2382396, 0.2464379, 0.2654971, 0.3018558, 0.3750695, 0.5378938, 0.9514622", \
                           "0.2488497, 0.2570478, 0.2761047, 0.3124679, 0.3856865, 0.5485125, 0.9620798", \
                           "0.2711561, 0.279345, 0.2983919, 0.3347563, 0.4079815, 0.5708076, 0.9843714", \
                           "0.305022, 0.3132068, 0.3322479, 0.3686193, 0.4418547, 0.6046762, 1.018229", \
                           "0.3443911, 0.3525454, 0.3715272, 0.4079407, 0.4812414, 0.6441693, 1.057735", \
                           "0.373836, 0.3820131, 0.4010018, 0.4373328, 0.5108715, 0.6736737, 1.087156");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.05255131, 0.06270318, 0.0908866, 0.1623697, 0.3580609, 0.8912445, 2.324486", \
                           "0.05254536, 0.06269923, 0.09088888, 0.1623699, 0.3580615, 0.8912446, 2.324486", \
                           "0.05255544, 0.06270537, 0.09089439, 0.1623762, 0.3580606, 0.8912443, 2.324486", \
                           "0.05256362, 0.06271135, 0.09089047, 0.1623707, 0.3580581, 0.8912429, 2.324485", \
                           "0.05242305, 0.06259171, 0.09076621, 0.1622286, 0.3579572, 0.891215, 2.324482", \
                           "0.05220084, 0.0623573, 0.0906273, 0.1622115, 0.3578119, 0.8911971, 2.324479", \
                           "0.05215918, 0.06231961, 0.09052367, 0.162252, 0.3581438, 0.8912332, 2.324473");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.04258532, 0.04769203, 0.06056506, 0.08973188, 0.1629605, 0.3619367, 0.9181306", \
                           "0.04258312, 0.04769006, 0.06056261, 0.08972947, 0.1629604, 0.3619372, 0.9181309", \
                           "0.04257563, 0.04769608, 0.06055437, 0.08971858, 0.1629596, 0.3619367, 0.9181308", \
                           "0.04256869, 0.04768861, 0.06054878, 0.08971751, 0.1629531, 0.3619329, 0.9181301", \
                           "0.04260193, 0.04777054, 0.06068491, 0.08977509, 0.162976, 0.3619363, 0.9181316", \
                           "0.04250833, 0.04770556, 0.06074904, 0.09018166, 0.1633494, 0.3621324, 0.9181955", \
                           "0.04296897, 0.04808854, 0.0610055, 0.090095, 0.1644131, 0.3623616, 0.9183294");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02443325, 0.02576835, 0.02959297, 0.03933239, 0.06533751, 0.1343937, 0.3182251", \
                           "0.02449894, 0.02583402, 0.02965861, 0.03939797, 0.06540287, 0.1344595, 0.3182909", \
                           "0.02469612, 0.02603117, 0.0298555, 0.03959473, 0.06559913, 0.1346553, 0.3184885", \
                           "0.02524476, 0.02657991, 0.03040404, 0.04014336, 0.06614744, 0.1352038, 0.3190368", \
                           "0.02595264, 0.02728838, 0.03111337, 0.04085465, 0.06685922, 0.1359119, 0.3197446", \
                           "0.02687202, 0.02820795, 0.03203338, 0.04178252, 0.06778369, 0.1368321, 0.3206639", \
                           "0.02822504, 0.02956036, 0.03338408, 0.0431195, 0.0691755, 0.1382179, 0.3220478");
                }
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02120148, 0.01997509, 0.01641692, 0.007104551, -0.0184278, -0.08712569, -0.2707282", \
                           "0.02118816, 0.01996793, 0.01640396, 0.007098131, -0.01844056, -0.08713247, -0.2707357", \
                           "0.02109314, 0.01986376, 0.01630842, 0.00699754, -0.0185348, -0.08723343, -0.2708403", \
                           "0.02085205, 0.0196232, 0.0160645, 0.006752311, -0.01877653, -0.08747535, -0.2710831", \
                           "0.02060008, 0.01936986, 0.01580277, 0.006490785, -0.01903415, -0.08773135, -0.2713418", \
                           "0.02054947, 0.01931288, 0.01573858, 0.006416145, -0.0191057, -0.08779909, -0.2714153", \
                           "0.02104731, 0.0198042, 0.01621081, 0.006871979, -0.01863635, -0.08732015, -0.2709408");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.2491316, 0.258075, 0.2786643, 0.3178736, 0.3905878, 0.5488064, 0.9614408", \
                           "0.2546017, 0.26355, 0.2841487, 0.3233652, 0.3960848, 0.5543026, 0.9669357", \
                           "0.2678561, 0.2768061, 0.2974044, 0.3366337, 0.4093622, 0.5675807, 0.9802111", \
                           "0.2993552, 0.3082973, 0.3288756, 0.368094, 0.4408348, 0.5990592, 1.011687", \
                           "0.3741351, 0.3830373, 0.4035442, 0.4426907, 0.5154694, 0.6737288, 1.086367", \
                           "0.5476499, 0.5566187, 0.5771513, 0.6162207, 0.6891979, 0.8475703, 1.26026", \
                           "0.8637204, 0.8751014, 0.9008243, 0.9473612, 1.024611, 1.183732, 1.59639");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.04982138, 0.05463184, 0.06730235, 0.09501205, 0.1602688, 0.3556136, 0.9156603", \
                           "0.04981117, 0.05464065, 0.06730299, 0.09501251, 0.1602624, 0.3556114, 0.9156607", \
                           "0.04981762, 0.05464046, 0.06730673, 0.09500545, 0.1602529, 0.3556108, 0.9156608", \
                           "0.04979992, 0.05461154, 0.06728542, 0.09499845, 0.1602545, 0.3556135, 0.9156605", \
                           "0.04967305, 0.05454507, 0.06736705, 0.09507524, 0.1603074, 0.355631, 0.9156658", \
                           "0.05131582, 0.05593046, 0.06840431, 0.09624536, 0.1608882, 0.3557961, 0.9156926", \
                           "0.0699073, 0.07510632, 0.08819637, 0.1128633, 0.1698738, 0.3578606, 0.9160566");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("power_template") {
                    index_1("0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.02925447, 0.02799023, 0.02437057, 0.01502975, -0.01046277, -0.07909286, -0.2626292", \
                           "0.02919523, 0.02793095, 0.02431218, 0.01497388, -0.01051757, -0.07914845, -0.2626857", \
                           "0.02910778, 0.02784294, 0.02422437, 0.01488809, -0.01059972, -0.07923129, -0.2627701", \
                           "0.02900549, 0.02773971, 0.02411812, 0.01478011, -0.01070343, -0.07933295, -0.262873", \
                           "0.02891811, 0.02765106, 0.02401832, 0.01465971, -0.01082094, -0.07943374, -0.2629672", \
                           "0.0289018, 0.02761587, 0.02394451, 0.01453787, -0.01094838, -0.07951676, -0.2630165", \
                           "0.02935397, 0.02802998, 0.02428379, 0.01478588, -0.01082045, -0.07938106, -0.2628379");
                }
            }
        }
    }
}
