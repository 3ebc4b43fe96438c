/* Written by serviceage liberty from build/sg13g2/tables/typ_1p20V_25C, characterised with ngspice on the sg13g2 PSP models. */
/* A sample of the corner's library; samples/sg13g2/ holds a copy of it. */
/* Each cell's area is the SIZE of its sg13g2_stdcell counterpart in the kit's LEF. */
library ("serviceage_sg13g2__typ_1p20V_25C") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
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
    voltage_map ("VDD", 1.2);
    voltage_map ("VSS", 0);
    default_operating_conditions : "typ_1p20V_25C";
    operating_conditions ("typ_1p20V_25C") {
        process : 1;
        temperature : 25;
        voltage : 1.2;
        tree_type : "balanced_tree";
    }
    default_max_transition : 4.5;
    lu_table_template ("delay_template_13x11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0186, 0.04, 0.0622, 0.0966, 0.174, 0.3294, 0.6408, 1, 1.263, 1.75, 2.5074, 3.5, 4.5");
        index_2 ("0.001, 0.0016085, 0.0025873, 0.0041618, 0.0066943, 0.010768, 0.017321, 0.02786, 0.044814, 0.11595, 0.3");
    }

    cell ("sa_inv_1") {
        /* area of sg13g2_inv_1 */
        area : 5.4432;
        pg_pin ("VDD") { pg_type : "primary_power"; voltage_name : "VDD"; }
        pg_pin ("VSS") { pg_type : "primary_ground"; voltage_name : "VSS"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.00374934;
            rise_capacitance : 0.00374971;
            fall_capacitance : 0.00374897;
            max_transition : 4.5;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.3;
            max_transition : 4.5;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_13x11") {
                    index_1 ("0.0186, 0.04, 0.0622, 0.0966, 0.174, 0.3294, 0.6408, 1, 1.263, 1.75, 2.5074, 3.5, 4.5");
                    index_2 ("0.001, 0.0016085, 0.0025873, 0.0041618, 0.0066943, 0.010768, 0.017321, 0.02786, 0.044814, 0.11595, 0.3");
                    values ("0.01940092, 0.02124097, 0.02415933, 0.02876724, 0.03602969, 0.0475171, 0.06578636, 0.09497227, 0.1417577, 0.3376865, 0.8441906", \
                            "0.02729592, 0.02975135, 0.03318872, 0.03771871, 0.04493175, 0.05643094, 0.07475166, 0.1040156, 0.1508843, 0.3469041, 0.8534723", \
                            "0.03287896, 0.03607158, 0.04053847, 0.04658781, 0.05444787, 0.065896, 0.08420907, 0.1134884, 0.1603881, 0.3565061, 0.8631335", \
                            "0.03932273, 0.04346116, 0.04926774, 0.05713447, 0.06747205, 0.08075792, 0.0990294, 0.1282917, 0.1752083, 0.3713699, 0.8780338", \
                            "0.04929904, 0.05503097, 0.06316025, 0.07426071, 0.08892604, 0.1077701, 0.1315395, 0.1618944, 0.2087783, 0.4049421, 0.9116657", \
                            "0.06186961, 0.06979913, 0.08114102, 0.09684424, 0.1179023, 0.1452881, 0.1799823, 0.2231726, 0.2765609, 0.4726673, 0.9792355", \
                            "0.07655463, 0.08742517, 0.1030605, 0.1249249, 0.1546559, 0.1939881, 0.2447678, 0.3086721, 0.3877286, 0.6089091, 1.115198", \
                            "0.08663341, 0.09991274, 0.1190954, 0.1460641, 0.1829505, 0.2322275, 0.2965433, 0.3786565, 0.481278, 0.7618866, 1.272467", \
                            "0.09168443, 0.106388, 0.1276928, 0.1576947, 0.1988702, 0.2540624, 0.3265096, 0.4196189, 0.5368465, 0.8588135, 1.38781", \
                            "0.09800974, 0.1149321, 0.1395224, 0.1742282, 0.2220573, 0.2864917, 0.3715784, 0.4818779, 0.6221157, 1.01182, 1.601391", \
                            "0.1032227, 0.1228668, 0.1514987, 0.1921178, 0.2483129, 0.3243835, 0.4254268, 0.5572822, 0.7267345, 1.205477, 1.92434", \
                            "0.1053245, 0.1277383, 0.1605531, 0.2072996, 0.2723169, 0.3606703, 0.4785768, 0.6334002, 0.8337996, 1.409087, 2.283764", \
                            "0.1043475, 0.1289829, 0.1651218, 0.2169501, 0.2892756, 0.3879947, 0.5201436, 0.694278, 0.9208404, 1.578397, 2.591287");
                }
                rise_transition ("delay_template_13x11") {
                    index_1 ("0.0186, 0.04, 0.0622, 0.0966, 0.174, 0.3294, 0.6408, 1, 1.263, 1.75, 2.5074, 3.5, 4.5");
                    index_2 ("0.001, 0.0016085, 0.0025873, 0.0041618, 0.0066943, 0.010768, 0.017321, 0.02786, 0.044814, 0.11595, 0.3");
                    values ("0.0109376, 0.01316076, 0.01706846, 0.02335991, 0.03348182, 0.04976354, 0.07595014, 0.1180806, 0.1858486, 0.4701814, 1.205425", \
                            "0.01602182, 0.01742551, 0.02009841, 0.0250566, 0.03398573, 0.04976053, 0.07595343, 0.1180708, 0.1858317, 0.4701881, 1.205426", \
                            "0.02132484, 0.02329647, 0.02597758, 0.02981506, 0.03731261, 0.05121217, 0.07596233, 0.118076, 0.18585, 0.4701615, 1.205291", \
                            "0.02802716, 0.03055159, 0.03405046, 0.0388953, 0.04527355, 0.05689523, 0.07881777, 0.1182808, 0.1858425, 0.4701829, 1.205425", \
                            "0.04024925, 0.04387286, 0.04885652, 0.05558387, 0.06449728, 0.07621219, 0.09336784, 0.1265221, 0.1875641, 0.4701921, 1.205357", \
                            "0.05938202, 0.06463024, 0.07191967, 0.08186512, 0.09487928, 0.1115457, 0.1327449, 0.160413, 0.209727, 0.4703171, 1.205314", \
                            "0.08975991, 0.09722067, 0.1076971, 0.1221645, 0.1414662, 0.1663709, 0.197696, 0.2365768, 0.2855562, 0.4989, 1.20528", \
                            "0.1195221, 0.1288323, 0.1419747, 0.1602219, 0.1848391, 0.2170296, 0.2579381, 0.3087573, 0.3712614, 0.5677626, 1.211373", \
                            "0.1395264, 0.1499441, 0.1646569, 0.1852317, 0.2129971, 0.2495293, 0.2964387, 0.3549597, 0.4267283, 0.6309611, 1.232087", \
                            "0.1743668, 0.1864003, 0.2035753, 0.2276529, 0.2604544, 0.3038803, 0.3600556, 0.4309067, 0.5184601, 0.7580687, 1.297941", \
                            "0.2252566, 0.2392147, 0.2592142, 0.2877339, 0.3268455, 0.3789913, 0.4469998, 0.5337326, 0.642109, 0.9369005, 1.445916", \
                            "0.2888379, 0.3045611, 0.3274514, 0.3602461, 0.4058668, 0.4672797, 0.5480252, 0.6517167, 0.7827814, 1.142708, 1.687328", \
                            "0.3510888, 0.3680999, 0.3930037, 0.4292468, 0.480172, 0.5492923, 0.6407541, 0.7589484, 0.9091078, 1.327123, 1.948958");
                }
                cell_fall ("delay_template_13x11") {
                    index_1 ("0.0186, 0.04, 0.0622, 0.0966, 0.174, 0.3294, 0.6408, 1, 1.263, 1.75, 2.5074, 3.5, 4.5");
                    index_2 ("0.001, 0.0016085, 0.0025873, 0.0041618, 0.0066943, 0.010768, 0.017321, 0.02786, 0.044814, 0.11595, 0.3");
                    values ("0.01805063, 0.01955094, 0.02191387, 0.02561505, 0.03141164, 0.04054468, 0.05505764, 0.07827226, 0.1154949, 0.27143, 0.6746316", \
                            "0.02591937, 0.02806016, 0.03104794, 0.03500488, 0.04079461, 0.04998039, 0.06457082, 0.08782923, 0.1250802, 0.281095, 0.6843397", \
                            "0.03175953, 0.03455999, 0.03847202, 0.04375483, 0.05068729, 0.0599295, 0.07453104, 0.09783271, 0.1351121, 0.2911246, 0.6944076", \
                            "0.03874843, 0.04240723, 0.04752806, 0.05445013, 0.06351222, 0.07510784, 0.09010615, 0.1134068, 0.1507304, 0.3066943, 0.7100036", \
                            "0.05011812, 0.05528308, 0.06255882, 0.07244437, 0.08543485, 0.1020415, 0.1228666, 0.1487279, 0.1860053, 0.3419689, 0.7451275", \
                            "0.06553745, 0.07283575, 0.08322511, 0.09748886, 0.1164519, 0.1408924, 0.1716335, 0.2096439, 0.2563366, 0.4130992, 0.8158775", \
                            "0.08579742, 0.09600644, 0.1106512, 0.1309536, 0.1583085, 0.1941222, 0.2398159, 0.2967742, 0.3666582, 0.5562294, 0.9586748", \
                            "0.1021677, 0.1148057, 0.1329944, 0.1583625, 0.1927874, 0.2382888, 0.2969724, 0.3709734, 0.4624823, 0.7094964, 1.123648", \
                            "0.1117813, 0.1258804, 0.1461679, 0.1745873, 0.213263, 0.264607, 0.3311889, 0.4156797, 0.5207951, 0.805429, 1.244694", \
                            "0.1264794, 0.1428401, 0.1664054, 0.1995527, 0.2448898, 0.3053976, 0.384399, 0.4855054, 0.6124198, 0.959027, 1.469203", \
                            "0.144629, 0.1637592, 0.1914089, 0.2304929, 0.2842206, 0.3563582, 0.4511526, 0.5734061, 0.7283769, 1.157649, 1.790737", \
                            "0.1635689, 0.1855299, 0.2174108, 0.2626755, 0.3252594, 0.409702, 0.5213673, 0.6663112, 0.8515557, 1.372018, 2.146916", \
                            "0.1794665, 0.2037068, 0.2390213, 0.2893776, 0.3593389, 0.4541396, 0.5800585, 0.7442825, 0.9552354, 1.554423, 2.456009");
                }
                fall_transition ("delay_template_13x11") {
                    index_1 ("0.0186, 0.04, 0.0622, 0.0966, 0.174, 0.3294, 0.6408, 1, 1.263, 1.75, 2.5074, 3.5, 4.5");
                    index_2 ("0.001, 0.0016085, 0.0025873, 0.0041618, 0.0066943, 0.010768, 0.017321, 0.02786, 0.044814, 0.11595, 0.3");
                    values ("0.008200164, 0.00977825, 0.01257621, 0.01724627, 0.0247648, 0.03685892, 0.05631424, 0.08760146, 0.1379278, 0.3491154, 0.8952079", \
                            "0.01292686, 0.01403596, 0.01580129, 0.01922625, 0.02556846, 0.03687736, 0.05631108, 0.08760279, 0.1379268, 0.3490913, 0.8951369", \
                            "0.01749911, 0.01903195, 0.02119855, 0.02409007, 0.02912106, 0.0388572, 0.05661866, 0.08759406, 0.1379346, 0.3491112, 0.8951756", \
                            "0.02372338, 0.02572822, 0.02848876, 0.03225564, 0.03732122, 0.04495966, 0.0601691, 0.08834617, 0.137935, 0.3490822, 0.8951986", \
                            "0.03541621, 0.0383537, 0.04236308, 0.04772177, 0.05470089, 0.06374225, 0.07573498, 0.09815344, 0.1412115, 0.3491203, 0.8951489", \
                            "0.05420198, 0.05860768, 0.0646671, 0.07278052, 0.08323075, 0.09639758, 0.112906, 0.1338627, 0.1661899, 0.3504162, 0.8952435", \
                            "0.08446903, 0.09101067, 0.1000757, 0.1123407, 0.1283364, 0.1485804, 0.1735406, 0.2040756, 0.2418447, 0.386507, 0.8952408", \
                            "0.1143113, 0.1227119, 0.1343605, 0.1502904, 0.1712013, 0.1979535, 0.2312531, 0.2717006, 0.3207372, 0.4610611, 0.909189", \
                            "0.1344108, 0.1439189, 0.1571597, 0.1752823, 0.1992919, 0.230127, 0.2686456, 0.3157452, 0.3725212, 0.527668, 0.936647", \
                            "0.1693881, 0.1805586, 0.1962797, 0.2179286, 0.2467966, 0.2841107, 0.3312029, 0.3891188, 0.459115, 0.6459104, 1.012438", \
                            "0.2204523, 0.2336201, 0.2523275, 0.2784187, 0.313524, 0.3593042, 0.4174729, 0.4898304, 0.5780124, 0.8110148, 1.172429", \
                            "0.2841599, 0.2991623, 0.3209407, 0.3515585, 0.3932142, 0.4480553, 0.5185139, 0.6067605, 0.715163, 1.003418, 1.422722", \
                            "0.3464736, 0.3628262, 0.3868126, 0.421047, 0.4681019, 0.5306195, 0.6116125, 0.7136811, 0.8399747, 1.178307, 1.662548");
                }
            }
        }
    }
}
