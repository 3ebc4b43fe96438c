/* Written by serviceage liberty from build/tables/tt_025C_1v20, characterised with ngspice on the sky130 combined models. */
/* A sample of the corner's library; samples/ holds a copy of it. */
/* Each cell's area is the SIZE of its sky130_fd_sc_hd counterpart in the kit's LEF. */
library ("serviceage__tt_025C_1v20") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.2;
    voltage_map ("VPWR", 1.2);
    voltage_map ("VPB", 1.2);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    default_operating_conditions : "tt_025C_1v20";
    operating_conditions ("tt_025C_1v20") {
        process : 1;
        temperature : 25;
        voltage : 1.2;
        tree_type : "balanced_tree";
    }
    default_max_transition : 10;
    lu_table_template ("delay_template_16x11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.021544, 0.046416, 0.1, 0.15772, 0.21544, 0.46416, 0.73208, 1, 2, 2.75, 3.5, 5, 6.5, 8, 10");
        index_2 ("0.0005, 0.00081706, 0.0013352, 0.0021818, 0.0035653, 0.0058262, 0.0095206, 0.015558, 0.025423, 0.067888, 0.181284");
    }

    cell ("sa_inv_1") {
        /* area of sky130_fd_sc_hd__inv_1 */
        area : 3.7536;
        pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; physical_connection : "device_layer"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; physical_connection : "device_layer"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.00181416;
            rise_capacitance : 0.00181433;
            fall_capacitance : 0.00181398;
            max_transition : 10;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.181284;
            max_transition : 10;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_16x11") {
                    index_1 ("0.01, 0.021544, 0.046416, 0.1, 0.15772, 0.21544, 0.46416, 0.73208, 1, 2, 2.75, 3.5, 5, 6.5, 8, 10");
                    index_2 ("0.0005, 0.00081706, 0.0013352, 0.0021818, 0.0035653, 0.0058262, 0.0095206, 0.015558, 0.025423, 0.067888, 0.181284");
                    values ("0.05091628, 0.06003984, 0.07439075, 0.09703743, 0.1332167, 0.1916304, 0.2865221, 0.4411942, 0.6936824, 1.780037, 4.680684", \
                            "0.05659473, 0.06568164, 0.08008165, 0.1029316, 0.1394053, 0.1980957, 0.2932423, 0.4480853, 0.7006995, 1.787209, 4.687733", \
                            "0.07093057, 0.07985687, 0.09410356, 0.1168767, 0.1534696, 0.2124696, 0.3079169, 0.4630635, 0.7159009, 1.802608, 4.703237", \
                            "0.1037538, 0.1124881, 0.1265032, 0.1490583, 0.185471, 0.2444823, 0.340168, 0.4956494, 0.7487951, 1.835958, 4.736947", \
                            "0.1398637, 0.1484502, 0.162308, 0.184699, 0.2209534, 0.2797918, 0.3754656, 0.5310659, 0.7844138, 1.871992, 4.772982", \
                            "0.1758565, 0.1847433, 0.1984516, 0.220701, 0.256825, 0.3155231, 0.4110981, 0.5666776, 0.8201579, 1.907988, 4.809254", \
                            "0.3119273, 0.3277545, 0.3489963, 0.3766019, 0.4130026, 0.471237, 0.5663399, 0.7215288, 0.9749369, 2.063296, 4.965217", \
                            "0.4409508, 0.4633056, 0.4930712, 0.5313683, 0.5794643, 0.6401733, 0.7348216, 0.8896683, 1.142657, 2.230885, 5.133116", \
                            "0.5596471, 0.5882027, 0.6259923, 0.6742639, 0.7344018, 0.8081192, 0.9038975, 1.058366, 1.310997, 2.398755, 5.301272", \
                            "0.9512544, 1.001912, 1.067776, 1.150381, 1.251253, 1.372593, 1.517411, 1.690279, 1.941621, 3.027085, 5.928785", \
                            "1.212238, 1.278943, 1.365008, 1.472008, 1.601474, 1.755465, 1.937608, 2.152805, 2.415823, 3.499542, 6.39994", \
                            "1.454736, 1.537283, 1.643244, 1.774076, 1.931129, 2.116602, 2.334174, 2.589502, 2.890228, 3.972545, 6.871395", \
                            "1.89979, 2.013713, 2.158761, 2.336367, 2.547196, 2.793084, 3.078296, 3.408979, 3.794718, 4.919844, 7.81582", \
                            "2.305788, 2.450422, 2.634185, 2.85775, 3.121031, 3.425641, 3.775592, 4.1779, 4.643088, 5.868293, 8.761265", \
                            "2.68254, 2.857567, 3.079524, 3.348453, 3.663686, 4.025705, 4.438728, 4.909992, 5.451377, 6.817855, 9.70765", \
                            "3.149716, 3.364527, 3.63686, 3.965551, 4.348912, 4.786679, 5.281729, 5.842377, 6.481527, 8.072739, 10.97039");
                }
                rise_transition ("delay_template_16x11") {
                    index_1 ("0.01, 0.021544, 0.046416, 0.1, 0.15772, 0.21544, 0.46416, 0.73208, 1, 2, 2.75, 3.5, 5, 6.5, 8, 10");
                    index_2 ("0.0005, 0.00081706, 0.0013352, 0.0021818, 0.0035653, 0.0058262, 0.0095206, 0.015558, 0.025423, 0.067888, 0.181284");
                    values ("0.0375894, 0.04891989, 0.06741728, 0.09764465, 0.1470335, 0.227748, 0.3596267, 0.575115, 0.9272183, 2.442922, 6.49008", \
                            "0.03759203, 0.04891706, 0.067419, 0.09763983, 0.147034, 0.2277477, 0.3596313, 0.5751095, 0.9272747, 2.442872, 6.489833", \
                            "0.03759394, 0.04892012, 0.06740895, 0.0976459, 0.1470302, 0.2277297, 0.3596374, 0.5751304, 0.9272626, 2.44278, 6.489731", \
                            "0.03759462, 0.04891623, 0.0674181, 0.09764493, 0.147034, 0.2277292, 0.3596211, 0.5750961, 0.9272038, 2.442779, 6.489991", \
                            "0.03985288, 0.04985732, 0.06742088, 0.09763306, 0.1470221, 0.2277417, 0.3596101, 0.5751301, 0.9272128, 2.442861, 6.489632", \
                            "0.0456297, 0.0542266, 0.06988034, 0.0979108, 0.1470321, 0.2277358, 0.3596265, 0.5751289, 0.927276, 2.442928, 6.489637", \
                            "0.08118205, 0.08941959, 0.1003298, 0.1192582, 0.1575708, 0.2298672, 0.3596219, 0.5751312, 0.9272764, 2.442765, 6.490135", \
                            "0.1179452, 0.1283434, 0.1424037, 0.1610102, 0.1890968, 0.2487066, 0.364465, 0.5750983, 0.9272621, 2.442927, 6.489922", \
                            "0.1540454, 0.1661683, 0.1825242, 0.2041827, 0.2322577, 0.2799766, 0.3821075, 0.5779541, 0.9272613, 2.442889, 6.490133", \
                            "0.2877587, 0.3043987, 0.3268457, 0.3565616, 0.3952913, 0.4453812, 0.5124738, 0.6557069, 0.950708, 2.442892, 6.489841", \
                            "0.3883776, 0.4076065, 0.4332543, 0.4671175, 0.51147, 0.5691234, 0.6436445, 0.7563571, 1.011101, 2.442892, 6.489545", \
                            "0.4893741, 0.5108447, 0.5391536, 0.5764381, 0.625309, 0.6890784, 0.7720567, 0.8797637, 1.096101, 2.444204, 6.489846", \
                            "0.6915074, 0.717311, 0.7504615, 0.7934201, 0.8492934, 0.9226125, 1.018929, 1.145008, 1.317261, 2.495599, 6.489965", \
                            "0.8927499, 0.9233555, 0.961208, 1.009152, 1.070575, 1.151309, 1.257992, 1.398828, 1.582926, 2.606203, 6.489949", \
                            "1.092027, 1.128031, 1.17128, 1.223989, 1.290664, 1.377431, 1.49272, 1.64582, 1.84752, 2.758516, 6.490467", \
                            "1.353684, 1.398018, 1.449273, 1.509097, 1.582232, 1.676459, 1.80096, 1.967655, 2.189346, 3.010533, 6.506565");
                }
                cell_fall ("delay_template_16x11") {
                    index_1 ("0.01, 0.021544, 0.046416, 0.1, 0.15772, 0.21544, 0.46416, 0.73208, 1, 2, 2.75, 3.5, 5, 6.5, 8, 10");
                    index_2 ("0.0005, 0.00081706, 0.0013352, 0.0021818, 0.0035653, 0.0058262, 0.0095206, 0.015558, 0.025423, 0.067888, 0.181284");
                    values ("0.01838579, 0.02071255, 0.02435668, 0.03013595, 0.03944546, 0.05459333, 0.07925808, 0.1195148, 0.1852612, 0.4682053, 1.223692", \
                            "0.0244461, 0.02683185, 0.03054296, 0.03639107, 0.04575195, 0.0608874, 0.08555323, 0.1258205, 0.1915707, 0.4745192, 1.230029", \
                            "0.03780104, 0.04027671, 0.04402222, 0.04993145, 0.05936046, 0.07456414, 0.09924334, 0.1394559, 0.2052143, 0.4881601, 1.243663", \
                            "0.06190967, 0.06605811, 0.07167954, 0.07909751, 0.08886623, 0.104092, 0.1288157, 0.1690807, 0.2347481, 0.517575, 1.27303", \
                            "0.08372629, 0.08933694, 0.09692159, 0.1068767, 0.1196877, 0.1360685, 0.1607493, 0.2010114, 0.2667084, 0.5492763, 1.304635", \
                            "0.1032108, 0.1101586, 0.119523, 0.1317575, 0.147414, 0.1672208, 0.1927862, 0.2329864, 0.2986738, 0.5811016, 1.336335", \
                            "0.1732718, 0.1854205, 0.2015868, 0.222397, 0.2485894, 0.2810838, 0.3211783, 0.3707137, 0.4367551, 0.718979, 1.473088", \
                            "0.2350603, 0.2523916, 0.2752455, 0.3043362, 0.3404869, 0.384785, 0.4387338, 0.5045237, 0.5851582, 0.8675912, 1.621508", \
                            "0.2886585, 0.3109615, 0.3402067, 0.3771149, 0.4225878, 0.477794, 0.5443561, 0.6248157, 0.7225117, 1.016475, 1.770107", \
                            "0.4479533, 0.4878129, 0.5394775, 0.6037976, 0.6815094, 0.7737709, 0.8825914, 1.011045, 1.163799, 1.569235, 2.325166", \
                            "0.5418823, 0.5943117, 0.6619201, 0.7456736, 0.8461265, 0.9643388, 1.102235, 1.26337, 1.452814, 1.948122, 2.742226", \
                            "0.6217479, 0.68634, 0.769494, 0.8720834, 0.994501, 1.137707, 1.303564, 1.495749, 1.719765, 2.298523, 3.160058", \
                            "0.7519359, 0.8400024, 0.953076, 1.091945, 1.256863, 1.448269, 1.667681, 1.918922, 2.208319, 2.94189, 3.991113", \
                            "0.8535363, 0.9643587, 1.106279, 1.280319, 1.486162, 1.723894, 1.994834, 2.302552, 2.654045, 3.532471, 4.767759", \
                            "0.9342256, 1.067481, 1.237273, 1.445284, 1.690977, 1.973801, 2.294718, 2.657244, 3.068417, 4.084633, 5.494956", \
                            "1.016844, 1.178545, 1.38478, 1.637119, 1.934554, 2.27615, 2.661952, 3.09577, 3.584042, 4.77714, 6.407522");
                }
                fall_transition ("delay_template_16x11") {
                    index_1 ("0.01, 0.021544, 0.046416, 0.1, 0.15772, 0.21544, 0.46416, 0.73208, 1, 2, 2.75, 3.5, 5, 6.5, 8, 10");
                    index_2 ("0.0005, 0.00081706, 0.0013352, 0.0021818, 0.0035653, 0.0058262, 0.0095206, 0.015558, 0.025423, 0.067888, 0.181284");
                    values ("0.009413409, 0.01223132, 0.01684043, 0.02437421, 0.03669347, 0.05682522, 0.08971331, 0.1434741, 0.2312913, 0.6093817, 1.618939", \
                            "0.009413308, 0.01223088, 0.01683888, 0.02437689, 0.036695, 0.05682172, 0.08972066, 0.1434764, 0.231311, 0.6094052, 1.618942", \
                            "0.01088618, 0.0131456, 0.01722131, 0.02438079, 0.03669522, 0.05682457, 0.08972038, 0.1434687, 0.2313084, 0.6093666, 1.618934", \
                            "0.01831666, 0.02074082, 0.02417374, 0.02930461, 0.03922229, 0.05743314, 0.08971844, 0.1434677, 0.2312943, 0.6093937, 1.618924", \
                            "0.02567278, 0.02873705, 0.03301702, 0.03888291, 0.046982, 0.06232871, 0.09129301, 0.1434749, 0.2313052, 0.6093586, 1.618922", \
                            "0.03272419, 0.0363432, 0.04135423, 0.04814972, 0.05720798, 0.07031644, 0.09614722, 0.1446878, 0.2313091, 0.609365, 1.618943", \
                            "0.06161468, 0.06716201, 0.07464232, 0.0845659, 0.09752329, 0.1144151, 0.1363379, 0.1712626, 0.2423583, 0.6093562, 1.618845", \
                            "0.09158055, 0.09879338, 0.1083823, 0.1209161, 0.1370833, 0.1578895, 0.1847726, 0.2197145, 0.2760844, 0.6105336, 1.61894", \
                            "0.1209538, 0.1296365, 0.1410623, 0.1558447, 0.1746996, 0.1987624, 0.2297444, 0.2698489, 0.3225685, 0.6234071, 1.618958", \
                            "0.2277683, 0.2411781, 0.2583831, 0.2799973, 0.3069252, 0.3406233, 0.3832222, 0.4379964, 0.5089706, 0.7462921, 1.624171", \
                            "0.3059115, 0.3224706, 0.343545, 0.3696533, 0.4016758, 0.4413186, 0.4909836, 0.554271, 0.636053, 0.8828234, 1.665396", \
                            "0.3827097, 0.4024133, 0.427065, 0.4573803, 0.494188, 0.5391789, 0.5951156, 0.6658429, 0.756913, 1.031519, 1.736923", \
                            "0.5326889, 0.5586167, 0.5904081, 0.6287843, 0.6743619, 0.7292703, 0.7962467, 0.8802523, 0.9873636, 1.30876, 1.939513", \
                            "0.6792278, 0.7109695, 0.7497014, 0.7957509, 0.8499316, 0.9137069, 0.9910987, 1.086941, 1.208064, 1.569778, 2.199629", \
                            "0.8226312, 0.8596729, 0.9055388, 0.9594618, 1.021751, 1.094864, 1.18161, 1.288412, 1.422319, 1.819551, 2.496657", \
                            "1.009768, 1.054395, 1.10968, 1.173832, 1.247189, 1.33168, 1.430605, 1.550658, 1.700023, 2.139213, 2.888093");
                }
            }
        }
    }
}
