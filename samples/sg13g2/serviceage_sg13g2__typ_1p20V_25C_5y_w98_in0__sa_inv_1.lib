/* Written by serviceage liberty from build/sg13g2/tables/typ_1p20V_25C_5y_w98_in0, characterised with ngspice on the sg13g2 PSP models. */
/* Aged by workload row 98 percent of Table I (config/workloads.csv): 35.3 mV on each device stressed with every input at 0 and 12 mV on the others, five years at 1.2 V; each instance's shift is in build/sg13g2/stress/typ_1p20V_25C_5y_w98_in0. */
/* A sample of the corner's library; samples/sg13g2/ holds a copy of it. */
/* Each cell's area is the SIZE of its sg13g2_stdcell counterpart in the kit's LEF. */
library ("serviceage_sg13g2__typ_1p20V_25C_5y_w98_in0") {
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
    default_operating_conditions : "typ_1p20V_25C_5y_w98_in0";
    operating_conditions ("typ_1p20V_25C_5y_w98_in0") {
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
            capacitance : 0.00372158;
            rise_capacitance : 0.00372167;
            fall_capacitance : 0.00372149;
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
                    values ("0.02056343, 0.02256011, 0.02571981, 0.03069755, 0.03853157, 0.05091886, 0.07062144, 0.1020895, 0.1525511, 0.3638649, 0.9101933", \
                            "0.02935349, 0.03181559, 0.03509693, 0.0399816, 0.04777914, 0.06019151, 0.07995742, 0.1115238, 0.162071, 0.3734986, 0.9198968", \
                            "0.03592785, 0.03915141, 0.04364696, 0.04971518, 0.05766737, 0.07003386, 0.08979593, 0.1213891, 0.1719787, 0.3835078, 0.929951", \
                            "0.04376878, 0.04799513, 0.0538891, 0.0618305, 0.0722267, 0.08550475, 0.1052232, 0.136802, 0.1874092, 0.3990092, 0.9454793", \
                            "0.0564107, 0.06240061, 0.07081234, 0.08219727, 0.09710072, 0.116125, 0.1400058, 0.1717998, 0.2223815, 0.4339884, 0.9805577", \
                            "0.0733177, 0.08179261, 0.09382079, 0.1103074, 0.1321589, 0.1602151, 0.1954145, 0.2389466, 0.2930358, 0.5045519, 1.051", \
                            "0.09524224, 0.1070336, 0.1239154, 0.1473542, 0.1789306, 0.2202205, 0.2727188, 0.3379687, 0.4179267, 0.6464895, 1.192655", \
                            "0.112749, 0.1272633, 0.1481649, 0.1773516, 0.2170124, 0.2694716, 0.3370955, 0.422092, 0.526863, 0.8097792, 1.35658", \
                            "0.1229312, 0.1390799, 0.162349, 0.194979, 0.2394614, 0.2985972, 0.3753485, 0.4725553, 0.5930811, 0.9188457, 1.47675", \
                            "0.1383623, 0.1570146, 0.183987, 0.2219502, 0.2739467, 0.3435069, 0.4344701, 0.5508994, 0.696745, 1.093548, 1.699304", \
                            "0.1570921, 0.1788511, 0.210427, 0.2550738, 0.3165183, 0.3991676, 0.5081056, 0.6488803, 0.8272921, 1.319371, 2.044403", \
                            "0.1762048, 0.2011247, 0.2374917, 0.2891313, 0.3605217, 0.4570685, 0.5850338, 0.7516045, 0.9648481, 1.56268, 2.449336", \
                            "0.1918584, 0.2193463, 0.2595753, 0.3170372, 0.3967529, 0.5049651, 0.6489965, 0.8373415, 1.079982, 1.769254, 2.801153");
                }
                rise_transition ("delay_template_13x11") {
                    index_1 ("0.0186, 0.04, 0.0622, 0.0966, 0.174, 0.3294, 0.6408, 1, 1.263, 1.75, 2.5074, 3.5, 4.5");
                    index_2 ("0.001, 0.0016085, 0.0025873, 0.0041618, 0.0066943, 0.010768, 0.017321, 0.02786, 0.044814, 0.11595, 0.3");
                    values ("0.01144428, 0.0140386, 0.01822299, 0.02495112, 0.03577521, 0.05319091, 0.08120643, 0.1262521, 0.1987411, 0.5028528, 1.289507", \
                            "0.01572623, 0.01738024, 0.02043836, 0.02601486, 0.03591978, 0.05318822, 0.08120405, 0.12626, 0.198741, 0.5028346, 1.289438", \
                            "0.02129138, 0.02323882, 0.0256736, 0.03009054, 0.0385295, 0.05394392, 0.08120728, 0.1262624, 0.1987202, 0.5028561, 1.289411", \
                            "0.02824509, 0.03069364, 0.03414038, 0.03890974, 0.04555116, 0.05859693, 0.0829049, 0.1262637, 0.1987397, 0.5028557, 1.289531", \
                            "0.04117937, 0.04472352, 0.0495821, 0.05614389, 0.06483482, 0.07619382, 0.09529605, 0.1321588, 0.1993543, 0.502856, 1.289488", \
                            "0.06140191, 0.06671355, 0.07402803, 0.08383471, 0.09656057, 0.1127801, 0.1335018, 0.1622044, 0.2171019, 0.5028322, 1.289479", \
                            "0.09304728, 0.1008156, 0.1116616, 0.1264659, 0.1458786, 0.1704813, 0.201, 0.2388347, 0.2868699, 0.522795, 1.289538", \
                            "0.1236928, 0.133481, 0.1472983, 0.1663098, 0.1916201, 0.2241711, 0.2646686, 0.3141284, 0.3749556, 0.5824231, 1.291006", \
                            "0.1441484, 0.1551395, 0.1707107, 0.19226, 0.2211047, 0.258458, 0.3054304, 0.3628274, 0.4325889, 0.6398965, 1.304054", \
                            "0.1794587, 0.1922734, 0.2105782, 0.2360888, 0.2704758, 0.3154956, 0.3727281, 0.4433654, 0.528853, 0.7624068, 1.35622", \
                            "0.2305474, 0.2456227, 0.2672068, 0.2975998, 0.3390086, 0.3936676, 0.4640233, 0.5521256, 0.6596032, 0.9467035, 1.484742", \
                            "0.2938561, 0.3111238, 0.3359905, 0.3713506, 0.4200675, 0.4849603, 0.5694042, 0.67635, 0.8085709, 1.16078, 1.70573", \
                            "0.3554653, 0.3742901, 0.4016396, 0.4409544, 0.495604, 0.5691699, 0.6654945, 0.7884318, 0.9421536, 1.355145, 1.961441");
                }
                cell_fall ("delay_template_13x11") {
                    index_1 ("0.0186, 0.04, 0.0622, 0.0966, 0.174, 0.3294, 0.6408, 1, 1.263, 1.75, 2.5074, 3.5, 4.5");
                    index_2 ("0.001, 0.0016085, 0.0025873, 0.0041618, 0.0066943, 0.010768, 0.017321, 0.02786, 0.044814, 0.11595, 0.3");
                    values ("0.0184554, 0.02000018, 0.02242569, 0.02621864, 0.03215737, 0.04151983, 0.0564088, 0.08023219, 0.1184586, 0.2785884, 0.6926841", \
                            "0.02665568, 0.02880139, 0.03179193, 0.03573753, 0.0416857, 0.05111119, 0.06607986, 0.08994719, 0.1282003, 0.2883925, 0.702525", \
                            "0.03278742, 0.03561311, 0.03955052, 0.04484912, 0.0517831, 0.0611979, 0.0761892, 0.1001056, 0.1383758, 0.298568, 0.7127342", \
                            "0.04010977, 0.04384052, 0.04903808, 0.05602233, 0.0651344, 0.07674918, 0.09197576, 0.1159069, 0.1542206, 0.3143945, 0.728517", \
                            "0.05183636, 0.05720936, 0.06471995, 0.07484704, 0.08803825, 0.1047981, 0.1257112, 0.1516924, 0.1899943, 0.3501636, 0.7642015", \
                            "0.0670336, 0.07480278, 0.0857757, 0.1007143, 0.1203455, 0.1453669, 0.1765384, 0.2148307, 0.261673, 0.422274, 0.8359753", \
                            "0.08539521, 0.09644658, 0.1122165, 0.1339336, 0.1629214, 0.2004129, 0.2475889, 0.3056804, 0.3763284, 0.567245, 0.9807139", \
                            "0.09863087, 0.112422, 0.1321924, 0.1596261, 0.1965603, 0.2448989, 0.3064512, 0.3829522, 0.4763275, 0.725251, 1.14791", \
                            "0.1056245, 0.1210545, 0.1432278, 0.1740863, 0.215818, 0.2707158, 0.3410986, 0.4291553, 0.5371011, 0.8248567, 1.270522", \
                            "0.1150838, 0.1330357, 0.1589361, 0.195153, 0.2443911, 0.3096012, 0.3939079, 0.5004345, 0.6321975, 0.9848678, 1.497947", \
                            "0.124401, 0.1455056, 0.1760414, 0.218999, 0.2777091, 0.3559978, 0.4580516, 0.5883239, 0.7511517, 1.192076, 1.830309", \
                            "0.131035, 0.1553467, 0.1907312, 0.2407471, 0.3095125, 0.4017258, 0.5227586, 0.6784824, 0.875183, 1.415306, 2.200189", \
                            "0.1339587, 0.1608803, 0.2003066, 0.2561888, 0.3333396, 0.4373003, 0.5744106, 0.7518368, 0.9773871, 1.604351, 2.522391");
                }
                fall_transition ("delay_template_13x11") {
                    index_1 ("0.0186, 0.04, 0.0622, 0.0966, 0.174, 0.3294, 0.6408, 1, 1.263, 1.75, 2.5074, 3.5, 4.5");
                    index_2 ("0.001, 0.0016085, 0.0025873, 0.0041618, 0.0066943, 0.010768, 0.017321, 0.02786, 0.044814, 0.11595, 0.3");
                    values ("0.008278772, 0.009929938, 0.01288669, 0.01768024, 0.02539105, 0.03780061, 0.05775893, 0.089854, 0.1414881, 0.3581545, 0.9185782", \
                            "0.01283001, 0.01389524, 0.01578039, 0.0193889, 0.02601345, 0.03780127, 0.05775832, 0.08985115, 0.141489, 0.3581574, 0.9185955", \
                            "0.01745499, 0.01897466, 0.02112256, 0.02400439, 0.02931176, 0.03948893, 0.05793782, 0.08985383, 0.1414871, 0.3581558, 0.918627", \
                            "0.02384756, 0.025813, 0.02852964, 0.03224898, 0.0372243, 0.04524058, 0.06111867, 0.09037794, 0.1414907, 0.3581346, 0.9186478", \
                            "0.03604905, 0.03894485, 0.04287, 0.0480986, 0.05494664, 0.06386703, 0.07598671, 0.09940876, 0.1441692, 0.3581566, 0.918631", \
                            "0.05569823, 0.06016644, 0.06624316, 0.07424719, 0.08449151, 0.09734912, 0.1135005, 0.1341633, 0.1677459, 0.3589854, 0.9186192", \
                            "0.08696999, 0.09376362, 0.1031432, 0.1156546, 0.1317736, 0.1517801, 0.1761525, 0.2058513, 0.2428887, 0.3921731, 0.9186619", \
                            "0.1174172, 0.1262293, 0.1384824, 0.155026, 0.1765263, 0.203567, 0.2364734, 0.2760428, 0.3237537, 0.464046, 0.9297653", \
                            "0.1377747, 0.147789, 0.1617894, 0.1807893, 0.2056491, 0.2371729, 0.2757785, 0.3220332, 0.3772808, 0.5292032, 0.9544418", \
                            "0.1729606, 0.1848281, 0.2015499, 0.2244375, 0.2546594, 0.2933319, 0.3412758, 0.3990096, 0.4674531, 0.6497593, 1.02613", \
                            "0.2238511, 0.2380188, 0.2580813, 0.2858587, 0.3230014, 0.3709183, 0.4311623, 0.504471, 0.5920743, 0.8190064, 1.180427", \
                            "0.2867386, 0.3031744, 0.3266366, 0.3595638, 0.4039784, 0.4619188, 0.535626, 0.6265393, 0.7359747, 1.018298, 1.428237", \
                            "0.3479332, 0.3660208, 0.3921431, 0.4291551, 0.4796179, 0.5461311, 0.6313404, 0.7372805, 0.8663779, 1.200588, 1.673223");
                }
            }
        }
    }
}
