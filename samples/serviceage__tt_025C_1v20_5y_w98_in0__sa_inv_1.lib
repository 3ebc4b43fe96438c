/* Written by serviceage liberty from build/tables/tt_025C_1v20_5y_w98_in0, characterised with ngspice on the sky130 combined models. */
/* Aged by workload row 98 percent of Table I (config/workloads.csv): 35.3 mV on each device stressed with every input at 0 and 12 mV on the others, five years at 1.2 V; each instance's shift is in build/stress/tt_025C_1v20_5y_w98_in0. */
/* A sample of the corner's library; samples/ holds a copy of it. */
/* Each cell's area is the SIZE of its sky130_fd_sc_hd counterpart in the kit's LEF. */
library ("serviceage__tt_025C_1v20_5y_w98_in0") {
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
    default_operating_conditions : "tt_025C_1v20_5y_w98_in0";
    operating_conditions ("tt_025C_1v20_5y_w98_in0") {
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
            capacitance : 0.00179033;
            rise_capacitance : 0.00179048;
            fall_capacitance : 0.00179019;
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
                    values ("0.05911043, 0.06993046, 0.08697369, 0.1138966, 0.156948, 0.2264889, 0.3394911, 0.5237309, 0.8244854, 2.118527, 5.573697", \
                            "0.06470706, 0.07550081, 0.09261764, 0.1197946, 0.1631827, 0.2330475, 0.3463337, 0.530775, 0.8316548, 2.125866, 5.580983", \
                            "0.07919862, 0.08980603, 0.1067457, 0.1338711, 0.1774382, 0.2476588, 0.361283, 0.5460454, 0.8472049, 2.141676, 5.59696", \
                            "0.1126293, 0.1230398, 0.1397328, 0.1665881, 0.209957, 0.2802391, 0.3941849, 0.5793387, 0.8808261, 2.175803, 5.63125", \
                            "0.1494683, 0.159743, 0.1762875, 0.2029725, 0.2461593, 0.3162826, 0.4301957, 0.6155346, 0.9172571, 2.212623, 5.668499", \
                            "0.1866462, 0.1967929, 0.2132063, 0.2397646, 0.282818, 0.3527592, 0.4666205, 0.6519577, 0.9538444, 2.249515, 5.705614", \
                            "0.3355168, 0.3512456, 0.372366, 0.3999504, 0.4425119, 0.5120122, 0.625354, 0.8103655, 1.11222, 2.408616, 5.86534", \
                            "0.4779985, 0.5002095, 0.5298044, 0.5679266, 0.6158058, 0.6848225, 0.7977713, 0.982352, 1.283855, 2.580263, 6.037341", \
                            "0.6101088, 0.6384888, 0.6760724, 0.7241367, 0.7840798, 0.8582624, 0.9707941, 1.155014, 1.456143, 2.752129, 6.209629", \
                            "1.051474, 1.101901, 1.167488, 1.249758, 1.350339, 1.471449, 1.616027, 1.801803, 2.101772, 3.395438, 6.85278", \
                            "1.349497, 1.416012, 1.501808, 1.608444, 1.737495, 1.891247, 2.073104, 2.288188, 2.587114, 3.879276, 7.33534", \
                            "1.628776, 1.711171, 1.816926, 1.947391, 2.1041, 2.289337, 2.506519, 2.761638, 3.073194, 4.363554, 7.818302", \
                            "2.146669, 2.260755, 2.405903, 2.583313, 2.793785, 3.03947, 3.324418, 3.654887, 4.040309, 5.33358, 8.78519", \
                            "2.62454, 2.769934, 2.954192, 3.177918, 3.441277, 3.745628, 4.09543, 4.497285, 4.962541, 6.304646, 9.753366", \
                            "3.072229, 3.248771, 3.472043, 3.741697, 4.057039, 4.419169, 4.831885, 5.30316, 5.844282, 7.276504, 10.72218", \
                            "3.632477, 3.850139, 4.124734, 4.455412, 4.839683, 5.277736, 5.772882, 6.333495, 6.972475, 8.573821, 12.01546");
                }
                rise_transition ("delay_template_16x11") {
                    index_1 ("0.01, 0.021544, 0.046416, 0.1, 0.15772, 0.21544, 0.46416, 0.73208, 1, 2, 2.75, 3.5, 5, 6.5, 8, 10");
                    index_2 ("0.0005, 0.00081706, 0.0013352, 0.0021818, 0.0035653, 0.0058262, 0.0095206, 0.015558, 0.025423, 0.067888, 0.181284");
                    values ("0.04466187, 0.05816999, 0.08022939, 0.1162747, 0.1751601, 0.2714278, 0.4286999, 0.6856696, 1.105611, 2.913036, 7.739653", \
                            "0.04466544, 0.05816893, 0.08022316, 0.116278, 0.1751654, 0.27142, 0.4287001, 0.6856827, 1.1056, 2.912853, 7.739454", \
                            "0.04466732, 0.05817135, 0.0802233, 0.1162736, 0.1751673, 0.2714254, 0.4286861, 0.6856695, 1.105614, 2.913087, 7.739643", \
                            "0.04466461, 0.05817102, 0.08023158, 0.1162728, 0.1751707, 0.2714251, 0.4286631, 0.6856794, 1.105564, 2.913061, 7.739406", \
                            "0.04498985, 0.05817285, 0.08022969, 0.1162705, 0.1751657, 0.2714168, 0.4286885, 0.6856759, 1.105575, 2.91303, 7.739712", \
                            "0.04848929, 0.06008801, 0.08051453, 0.1162683, 0.1751699, 0.2714278, 0.4286876, 0.6856897, 1.105573, 2.913029, 7.739442", \
                            "0.08025352, 0.08834362, 0.1016073, 0.1283319, 0.1791038, 0.2714289, 0.4286876, 0.6856734, 1.105595, 2.912895, 7.739319", \
                            "0.116498, 0.1270496, 0.1413418, 0.1608659, 0.2008979, 0.2807241, 0.4289418, 0.6856889, 1.105517, 2.913042, 7.7392", \
                            "0.1520908, 0.1644618, 0.1811173, 0.2030521, 0.2346017, 0.3024828, 0.4372622, 0.6857032, 1.105599, 2.912972, 7.739293", \
                            "0.2841916, 0.3012864, 0.3242408, 0.3545024, 0.3937674, 0.4442321, 0.5326763, 0.7290556, 1.110424, 2.913048, 7.739632", \
                            "0.3840331, 0.4036061, 0.4299259, 0.4644995, 0.5095139, 0.5677379, 0.6436279, 0.803711, 1.144904, 2.913028, 7.739677", \
                            "0.4846593, 0.506504, 0.5354064, 0.5733401, 0.6228444, 0.687304, 0.7708649, 0.9014622, 1.203884, 2.913116, 7.739376", \
                            "0.6874628, 0.7130975, 0.7464334, 0.7898639, 0.8462625, 0.9205047, 1.01733, 1.143755, 1.373853, 2.922616, 7.739227", \
                            "0.8912225, 0.9208216, 0.9581009, 1.005843, 1.067708, 1.14898, 1.256192, 1.39776, 1.592758, 2.981179, 7.739307", \
                            "1.0948, 1.128618, 1.169975, 1.221743, 1.287833, 1.375102, 1.490894, 1.644249, 1.84647, 3.081836, 7.739605", \
                            "1.364903, 1.404895, 1.452272, 1.509443, 1.580725, 1.674302, 1.799225, 1.966259, 2.188289, 3.264776, 7.739658");
                }
                cell_fall ("delay_template_16x11") {
                    index_1 ("0.01, 0.021544, 0.046416, 0.1, 0.15772, 0.21544, 0.46416, 0.73208, 1, 2, 2.75, 3.5, 5, 6.5, 8, 10");
                    index_2 ("0.0005, 0.00081706, 0.0013352, 0.0021818, 0.0035653, 0.0058262, 0.0095206, 0.015558, 0.025423, 0.067888, 0.181284");
                    values ("0.01879835, 0.02118492, 0.02493727, 0.03091028, 0.04055374, 0.05624918, 0.08182062, 0.1235625, 0.1917385, 0.4851659, 1.26865", \
                            "0.02498395, 0.02742684, 0.03123972, 0.03727275, 0.04695499, 0.06263097, 0.08820001, 0.1299514, 0.1981291, 0.4915563, 1.275051", \
                            "0.03862036, 0.04108214, 0.04493461, 0.0510248, 0.06076671, 0.0765059, 0.1020768, 0.1437625, 0.2119405, 0.5053522, 1.288846", \
                            "0.06371746, 0.06783407, 0.07341013, 0.08077522, 0.0906792, 0.1064353, 0.1320472, 0.1737785, 0.2418499, 0.5351437, 1.31856", \
                            "0.08657214, 0.09215245, 0.09968907, 0.1095782, 0.1223273, 0.1388234, 0.1643922, 0.2061198, 0.2742249, 0.567249, 1.350587", \
                            "0.1070805, 0.113998, 0.1233104, 0.1354791, 0.1510596, 0.1707994, 0.1968307, 0.2385069, 0.306601, 0.5994769, 1.382643", \
                            "0.1815069, 0.1936108, 0.2097071, 0.2304389, 0.2565335, 0.288928, 0.3289456, 0.3784185, 0.4463944, 0.7390639, 1.521027", \
                            "0.2479666, 0.2652307, 0.2879851, 0.3169722, 0.3530238, 0.3972058, 0.4510539, 0.5167549, 0.5973209, 0.8895388, 1.671215", \
                            "0.3062119, 0.3284272, 0.3575422, 0.3943288, 0.4396864, 0.4947466, 0.5612399, 0.6415453, 0.7391792, 1.040226, 1.821775", \
                            "0.4826407, 0.5223921, 0.5739019, 0.6380176, 0.7155623, 0.8076348, 0.9162864, 1.044643, 1.197205, 1.602547, 2.383716", \
                            "0.5891798, 0.6415296, 0.7090415, 0.7925675, 0.8928037, 1.010788, 1.14854, 1.309518, 1.498832, 1.993932, 2.805818", \
                            "0.6814443, 0.7460726, 0.829164, 0.9315378, 1.053775, 1.196785, 1.362429, 1.554432, 1.778338, 2.357003, 3.228613", \
                            "0.8357304, 0.9242346, 1.037466, 1.176411, 1.341294, 1.53241, 1.751666, 2.002735, 2.291986, 3.025544, 4.074405", \
                            "0.9608815, 1.072456, 1.215008, 1.389412, 1.595461, 1.833093, 2.103975, 2.411433, 2.762701, 3.640721, 4.87612", \
                            "1.064413, 1.198674, 1.370071, 1.578894, 1.825053, 2.107934, 2.428869, 2.791187, 3.202295, 4.218577, 5.628496", \
                            "1.176502, 1.340602, 1.548955, 1.802911, 2.101287, 2.443285, 2.829399, 3.263002, 3.751131, 4.943772, 6.574037");
                }
                fall_transition ("delay_template_16x11") {
                    index_1 ("0.01, 0.021544, 0.046416, 0.1, 0.15772, 0.21544, 0.46416, 0.73208, 1, 2, 2.75, 3.5, 5, 6.5, 8, 10");
                    index_2 ("0.0005, 0.00081706, 0.0013352, 0.0021818, 0.0035653, 0.0058262, 0.0095206, 0.015558, 0.025423, 0.067888, 0.181284");
                    values ("0.009752786, 0.0126772, 0.01745925, 0.02528023, 0.03806028, 0.05894807, 0.0930799, 0.1488543, 0.239995, 0.6322961, 1.679844", \
                            "0.009749648, 0.01267702, 0.01745943, 0.02528047, 0.03806155, 0.0589459, 0.09308082, 0.1488601, 0.2399918, 0.6323129, 1.679734", \
                            "0.01096209, 0.01338734, 0.01770933, 0.02528036, 0.03806067, 0.05894607, 0.09308207, 0.1488526, 0.2400048, 0.632277, 1.679742", \
                            "0.01820215, 0.02064679, 0.0240647, 0.02959344, 0.04014799, 0.05933311, 0.09307568, 0.1488598, 0.2399915, 0.6322796, 1.679719", \
                            "0.02547096, 0.02856302, 0.03289072, 0.03881008, 0.04727771, 0.06364681, 0.0942142, 0.1488614, 0.2400012, 0.6322493, 1.67984", \
                            "0.03244271, 0.03608971, 0.04114267, 0.04801302, 0.05715978, 0.07101458, 0.09847157, 0.1496321, 0.2400004, 0.6322873, 1.679823", \
                            "0.06099278, 0.06658972, 0.07415477, 0.08417552, 0.09726425, 0.1142513, 0.1362837, 0.1736475, 0.2490532, 0.6323218, 1.679826", \
                            "0.09059578, 0.09789875, 0.1076265, 0.1203029, 0.1366188, 0.1575905, 0.1846454, 0.2196376, 0.2800513, 0.6327599, 1.679837", \
                            "0.1196195, 0.1284283, 0.1400257, 0.1549995, 0.174053, 0.1983433, 0.2294548, 0.269711, 0.3237321, 0.642884, 1.67977", \
                            "0.2253541, 0.2389588, 0.2564592, 0.2784737, 0.3057614, 0.3397775, 0.3826631, 0.4375776, 0.5087867, 0.7554708, 1.682384", \
                            "0.3029833, 0.319783, 0.3411177, 0.3676977, 0.400168, 0.4401893, 0.4902072, 0.5536684, 0.6357084, 0.8846891, 1.716225", \
                            "0.379628, 0.3993732, 0.4243629, 0.4551363, 0.4923673, 0.5378229, 0.5941548, 0.6652278, 0.7564774, 1.03161, 1.779773", \
                            "0.530278, 0.5559166, 0.587723, 0.6262248, 0.6722975, 0.7275333, 0.7949694, 0.8794205, 0.9868986, 1.309166, 1.96764", \
                            "0.6782456, 0.7093702, 0.7476454, 0.7934653, 0.8475089, 0.9120334, 0.9897601, 1.08598, 1.207458, 1.569189, 2.212126", \
                            "0.8240619, 0.8602258, 0.9044298, 0.9576841, 1.019904, 1.093058, 1.180255, 1.287234, 1.421345, 1.818793, 2.495467", \
                            "1.015562, 1.058096, 1.111046, 1.173573, 1.245968, 1.330018, 1.429324, 1.549453, 1.699346, 2.139945, 2.88792");
                }
            }
        }
    }
}
