/* ebbcurrent_sample__tt_025C_1v80.lib: written by ebbcurrent/liberty.py (python -m ebbcurrent lib --corner tt) from the */
/* project's own ngspice runs; the kit's Liberty gave header values and grids only */
library ("ebbcurrent_sample__tt_025C_1v80") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);

    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VPB, 1.8);
    voltage_map (VNB, 0);

    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;

    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.008333333, 0.01666667", \
                "0, 0.01920882, 0.03841763", \
                "0, 0.04427744, 0.08855488", \
                "0, 0.1020621, 0.2041242", \
                "0, 0.235259, 0.470518", \
                "0, 0.4166667, 0.8333333", \
                "0, 0.5422857, 1.084571", \
                "0, 1.25, 2.5");
    }

    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 16.2656;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.01798079;
            rise_capacitance : 0.01798025;
            fall_capacitance : 0.01798132;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 1.38154;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0704681, 0.0878034, 0.122474, 0.162433, 0.202392, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.863057, 1.07537, 1.28768, 1.5");
                    index_2 ("0.0005, 0.00118649, 0.00187299, 0.00444459, 0.00701619, 0.0118327, 0.0166493, 0.0262825, 0.0443253, 0.0623681, 0.0984538, 0.166042, 0.23363, 0.368806, 0.621989, 0.875173, 1.38154");
                    values ("0.01107266, 0.01160995, 0.01213925, 0.01405658, 0.01589127, 0.01917832, 0.02234575, 0.02850618, 0.03979707, 0.05097152, 0.07320766, 0.114735, 0.1562168, 0.2391422, 0.3944222, 0.5496897, 0.8602133", \
                            "0.01653229, 0.01724993, 0.01791971, 0.01999104, 0.02171214, 0.02490064, 0.02804381, 0.0342244, 0.04558278, 0.05680786, 0.07911667, 0.1207082, 0.1622203, 0.2451763, 0.4004791, 0.5557567, 0.8662889", \
                            "0.02454306, 0.02568073, 0.02673895, 0.03019513, 0.03310919, 0.03769581, 0.04157622, 0.04798602, 0.05928984, 0.0705315, 0.09288302, 0.1345374, 0.1760999, 0.2591048, 0.4144516, 0.569749, 0.8803003", \
                            "0.02817274, 0.02951696, 0.03076786, 0.03484581, 0.03827653, 0.04365856, 0.04819225, 0.05578287, 0.06731957, 0.07853575, 0.1008844, 0.1425562, 0.1841166, 0.2671418, 0.4225107, 0.5778153, 0.8883763", \
                            "0.03139141, 0.03292423, 0.03435006, 0.03899847, 0.04290461, 0.04902241, 0.054162, 0.06273154, 0.07540921, 0.08658901, 0.1089184, 0.1505943, 0.1921505, 0.2751893, 0.4305722, 0.5858864, 0.8964524", \
                            "0.03701716, 0.03888404, 0.04062082, 0.04629168, 0.05105584, 0.05850971, 0.06475118, 0.07511445, 0.09039591, 0.1028003, 0.1250646, 0.1667126, 0.2082802, 0.2912989, 0.4467072, 0.6020346, 0.9126121", \
                            "0.04264505, 0.04484037, 0.04688687, 0.05358202, 0.05921866, 0.06803922, 0.07542378, 0.08764838, 0.1055828, 0.1200595, 0.1437671, 0.1853562, 0.2269143, 0.3099414, 0.4653133, 0.6206548, 0.931245", \
                            "0.04769566, 0.05017596, 0.05249142, 0.06008569, 0.06649937, 0.07654977, 0.08496749, 0.09889727, 0.119271, 0.1356501, 0.1622258, 0.2040622, 0.2455878, 0.3286141, 0.4839479, 0.6392907, 0.9498811", \
                            "0.05673392, 0.05969085, 0.06245927, 0.07158425, 0.0793344, 0.09153428, 0.1017838, 0.1187629, 0.1435454, 0.1633806, 0.1953466, 0.241585, 0.2830375, 0.3659925, 0.5213248, 0.6765891, 0.9871864", \
                            "0.06607501, 0.06948139, 0.07267824, 0.08326137, 0.09229966, 0.1066077, 0.1186738, 0.1387244, 0.1680258, 0.1914332, 0.2290084, 0.2829074, 0.3263356, 0.4091752, 0.564464, 0.7196975, 1.03021", \
                            "0.07469692, 0.07848619, 0.08204586, 0.09387424, 0.1040159, 0.1201437, 0.1338039, 0.1565727, 0.1899376, 0.2166028, 0.2593138, 0.3203015, 0.3688648, 0.4524503, 0.6076306, 0.7628681, 1.073236", \
                            "0.0828295, 0.086953, 0.09083224, 0.1037534, 0.11487, 0.1326098, 0.1476901, 0.1729127, 0.2099882, 0.2396594, 0.28714, 0.354743, 0.4083333, 0.4957895, 0.6508675, 0.8060446, 1.116392", \
                            "0.09060174, 0.09502485, 0.09919155, 0.1130915, 0.125088, 0.1442812, 0.16065, 0.1881151, 0.2286113, 0.2610729, 0.3130271, 0.3868596, 0.4452287, 0.5391175, 0.6941582, 0.8492607, 1.159549", \
                            "0.1075501, 0.1125651, 0.1173004, 0.1331625, 0.1469131, 0.1690255, 0.1879905, 0.2199931, 0.2675249, 0.3057859, 0.3671764, 0.454284, 0.5228436, 0.6323927, 0.794051, 0.9489893, 1.259225", \
                            "0.1235659, 0.1290794, 0.1342954, 0.1518202, 0.1670634, 0.1916729, 0.2128576, 0.2487704, 0.3024215, 0.3458333, 0.4156607, 0.5148015, 0.5927296, 0.7166894, 0.8940235, 1.048893, 1.358954", \
                            "0.138952, 0.1448956, 0.1505266, 0.1695015, 0.1860592, 0.2128671, 0.2360136, 0.2753856, 0.334496, 0.3825264, 0.4600273, 0.5702935, 0.6568799, 0.7943296, 0.9899233, 1.148899, 1.458748", \
                            "0.1538842, 0.1602027, 0.1662018, 0.1864689, 0.2042022, 0.2329867, 0.2578971, 0.3003849, 0.3644428, 0.4166772, 0.5012531, 0.6218626, 0.7165962, 0.8667698, 1.079625, 1.248913, 1.558612");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0704681, 0.0878034, 0.122474, 0.162433, 0.202392, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.863057, 1.07537, 1.28768, 1.5");
                    index_2 ("0.0005, 0.00118649, 0.00187299, 0.00444459, 0.00701619, 0.0118327, 0.0166493, 0.0262825, 0.0443253, 0.0623681, 0.0984538, 0.166042, 0.23363, 0.368806, 0.621989, 0.875173, 1.38154");
                    values ("0.01162298, 0.01221, 0.01278868, 0.01488869, 0.01689844, 0.02048289, 0.0239086, 0.03049793, 0.04244011, 0.05418912, 0.07750259, 0.1209747, 0.1643755, 0.2511185, 0.4135298, 0.5759212, 0.9006869", \
                            "0.01532618, 0.01605574, 0.01674808, 0.01907924, 0.02102153, 0.02455645, 0.028002, 0.03469172, 0.04680886, 0.05867422, 0.08212662, 0.1257146, 0.1691697, 0.2559634, 0.4184118, 0.5808196, 0.9056", \
                            "0.0199647, 0.02107908, 0.02213369, 0.02568035, 0.0287682, 0.03375412, 0.03804919, 0.04531403, 0.05743694, 0.06938361, 0.09297716, 0.1367244, 0.1802692, 0.2671567, 0.4296786, 0.5921184, 0.9169295", \
                            "0.0216326, 0.02292811, 0.02415304, 0.02826406, 0.03183747, 0.03760164, 0.04256573, 0.05100629, 0.06379122, 0.07571748, 0.09933112, 0.1431229, 0.1866955, 0.2736218, 0.4361786, 0.5986352, 0.9234612", \
                            "0.02289333, 0.0243523, 0.02573031, 0.03035137, 0.03436284, 0.04082702, 0.04638828, 0.05584641, 0.07011639, 0.08214226, 0.1057386, 0.1495553, 0.1931376, 0.2800995, 0.4426825, 0.6051546, 0.9299954", \
                            "0.02459661, 0.02634529, 0.02799519, 0.03352257, 0.0383131, 0.04602022, 0.05264405, 0.06389135, 0.08085987, 0.09480874, 0.1187017, 0.162502, 0.206116, 0.2930851, 0.4557116, 0.6182043, 0.9430685", \
                            "0.02567281, 0.02771105, 0.02963461, 0.03607233, 0.04164863, 0.05061326, 0.05830856, 0.07136551, 0.09103883, 0.1071989, 0.1338031, 0.1775462, 0.2211455, 0.3081266, 0.4707548, 0.6332653, 0.9581483", \
                            "0.02612939, 0.02842355, 0.03059033, 0.03783809, 0.04411469, 0.05420339, 0.06286398, 0.07754352, 0.09963461, 0.1177762, 0.1475945, 0.1926956, 0.2362511, 0.3232101, 0.485825, 0.6483373, 0.973237", \
                            "0.02585996, 0.02860029, 0.03118748, 0.03984448, 0.04734335, 0.0594033, 0.06975612, 0.08729595, 0.1136699, 0.1352875, 0.1707932, 0.2228518, 0.2666726, 0.3535253, 0.5160816, 0.6785545, 1.003446", \
                            "0.02432746, 0.02750547, 0.0305051, 0.04054796, 0.04924895, 0.06325752, 0.07528855, 0.09569384, 0.1263644, 0.1514809, 0.1926863, 0.2530122, 0.3018018, 0.3886536, 0.5510857, 0.7135065, 1.038319", \
                            "0.0219836, 0.02554289, 0.02890052, 0.04014791, 0.04989978, 0.06561332, 0.07912332, 0.1020553, 0.1365504, 0.1648028, 0.2111148, 0.2788123, 0.3334875, 0.4239762, 0.5862097, 0.748553, 1.073236", \
                            "0.01909553, 0.02299299, 0.02667123, 0.03899208, 0.0496854, 0.06692457, 0.08176531, 0.1069785, 0.1449516, 0.1760609, 0.2270292, 0.3014822, 0.3615449, 0.4593689, 0.6214365, 0.7836658, 1.108283", \
                            "0.01581718, 0.02001932, 0.0239863, 0.03728356, 0.04882894, 0.06745673, 0.08351254, 0.1108134, 0.1519771, 0.1857204, 0.2410161, 0.3217391, 0.3868038, 0.4926617, 0.6567628, 0.8188787, 1.143388", \
                            "0.007227771, 0.01204116, 0.01658932, 0.03184837, 0.04511651, 0.06656658, 0.08508436, 0.1166533, 0.1643824, 0.2035686, 0.2678482, 0.36165, 0.4371764, 0.5598162, 0.7385529, 0.900274, 1.224461", \
                            "-0.002335296, 0.002997517, 0.008038221, 0.02497493, 0.03972775, 0.06361391, 0.0842611, 0.1195326, 0.1729842, 0.216983, 0.2892275, 0.3946809, 0.4795693, 0.6172099, 0.8171561, 0.9820307, 1.305729", \
                            "-0.01255409, -0.006770962, -0.001298105, 0.01711631, 0.03317679, 0.0592187, 0.08177321, 0.1203446, 0.1789223, 0.2272399, 0.3066817, 0.4227529, 0.5161667, 0.6675672, 0.8871483, 1.063992, 1.387233", \
                            "-0.02324595, -0.01706285, -0.01120751, 0.008527659, 0.02576784, 0.05376506, 0.07803496, 0.1196053, 0.1828537, 0.2350999, 0.3211462, 0.4470327, 0.548347, 0.7125066, 0.950368, 1.141684, 1.468982");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0704681, 0.0878034, 0.122474, 0.162433, 0.202392, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.863057, 1.07537, 1.28768, 1.5");
                    index_2 ("0.0005, 0.00118649, 0.00187299, 0.00444459, 0.00701619, 0.0118327, 0.0166493, 0.0262825, 0.0443253, 0.0623681, 0.0984538, 0.166042, 0.23363, 0.368806, 0.621989, 0.875173, 1.38154");
                    values ("0.004964015, 0.005563817, 0.006164296, 0.008417838, 0.01067262, 0.01489207, 0.01911203, 0.0275402, 0.04331619, 0.05909066, 0.09063493, 0.1497126, 0.2087878, 0.3269356, 0.5482235, 0.7695122, 1.212088", \
                            "0.007436789, 0.007717836, 0.008050319, 0.009575376, 0.0113522, 0.01504207, 0.01911249, 0.02754303, 0.04332395, 0.05910337, 0.09064317, 0.1497169, 0.2087904, 0.3269371, 0.5482246, 0.7695138, 1.212088", \
                            "0.01211047, 0.01281327, 0.01347302, 0.01571276, 0.01769381, 0.02045716, 0.02327798, 0.02986608, 0.04389574, 0.0591028, 0.09065095, 0.1497171, 0.2087954, 0.3269472, 0.5482277, 0.7695154, 1.212092", \
                            "0.01446591, 0.01525694, 0.01600526, 0.0184952, 0.02067671, 0.02426064, 0.02713048, 0.03284322, 0.04567466, 0.05994844, 0.09065057, 0.1497445, 0.2087977, 0.3269571, 0.5482292, 0.7695202, 1.212091", \
                            "0.01670121, 0.01759012, 0.01842472, 0.02117434, 0.02355851, 0.02743682, 0.0308577, 0.0364489, 0.04818271, 0.06159895, 0.09097546, 0.149753, 0.2087993, 0.3269658, 0.5482438, 0.7695213, 1.212097", \
                            "0.02081436, 0.02189252, 0.02290194, 0.02619124, 0.02898666, 0.03345776, 0.03732415, 0.04407103, 0.05464154, 0.06653023, 0.0935294, 0.1497577, 0.2088253, 0.3269746, 0.5482654, 0.7695181, 1.212102", \
                            "0.02507756, 0.02636464, 0.02755787, 0.03145644, 0.03472767, 0.03988315, 0.04428861, 0.05182446, 0.06360824, 0.07399345, 0.09855626, 0.151474, 0.2088331, 0.3269774, 0.5482853, 0.7695596, 1.212115", \
                            "0.02895815, 0.03043852, 0.0318101, 0.03627821, 0.0400101, 0.04584809, 0.05077142, 0.05911241, 0.07193062, 0.08272271, 0.1051075, 0.1549544, 0.2100172, 0.3270258, 0.5483463, 0.7695495, 1.212131", \
                            "0.03596201, 0.03776459, 0.039452, 0.04495298, 0.04955738, 0.05670057, 0.06266074, 0.07255664, 0.08740196, 0.09985436, 0.1212045, 0.1654807, 0.2163082, 0.3276197, 0.5483789, 0.7696615, 1.212195", \
                            "0.04322831, 0.04534093, 0.04732124, 0.0538351, 0.05933182, 0.06786972, 0.07495418, 0.08658976, 0.1037591, 0.1178417, 0.1416082, 0.1818322, 0.2282041, 0.3327703, 0.5483549, 0.7696923, 1.212249", \
                            "0.04995761, 0.05232409, 0.05455311, 0.06193437, 0.06820617, 0.07800625, 0.08614689, 0.09947731, 0.118859, 0.1345888, 0.1606848, 0.2009762, 0.2435271, 0.3417899, 0.5492915, 0.7697283, 1.212316", \
                            "0.05633012, 0.05890864, 0.06134535, 0.06948989, 0.07644049, 0.08738467, 0.09651117, 0.1114473, 0.1330261, 0.1503126, 0.1786719, 0.2216667, 0.2612897, 0.3537585, 0.5534921, 0.7696148, 1.212235", \
                            "0.06245098, 0.06521757, 0.06783487, 0.0766382, 0.08421222, 0.09618532, 0.1062045, 0.1226603, 0.1463376, 0.1651974, 0.1958356, 0.2416161, 0.2807817, 0.3680561, 0.5602981, 0.7709968, 1.212221", \
                            "0.07589765, 0.07901232, 0.08198717, 0.09206086, 0.100841, 0.1148768, 0.126755, 0.1463899, 0.1746632, 0.1969667, 0.2326724, 0.2846987, 0.327921, 0.4073973, 0.5837619, 0.7824561, 1.212389", \
                            "0.08875857, 0.09214149, 0.09537661, 0.1064778, 0.1162518, 0.1320297, 0.145492, 0.1679153, 0.2003915, 0.2259674, 0.2665229, 0.3247336, 0.3721982, 0.4528158, 0.6153069, 0.8028249, 1.216372", \
                            "0.1012467, 0.104839, 0.1083007, 0.1202478, 0.1308568, 0.1481234, 0.1629695, 0.1878676, 0.2242038, 0.2528767, 0.2981437, 0.362315, 0.4139988, 0.5003883, 0.6527664, 0.8300614, 1.227494", \
                            "0.1134895, 0.1172409, 0.1208855, 0.1335427, 0.1448686, 0.163453, 0.1795133, 0.2066355, 0.2465326, 0.278094, 0.3278704, 0.3979301, 0.4536059, 0.5457733, 0.6947256, 0.8624304, 1.244663");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0704681, 0.0878034, 0.122474, 0.162433, 0.202392, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.863057, 1.07537, 1.28768, 1.5");
                    index_2 ("0.0005, 0.00118649, 0.00187299, 0.00444459, 0.00701619, 0.0118327, 0.0166493, 0.0262825, 0.0443253, 0.0623681, 0.0984538, 0.166042, 0.23363, 0.368806, 0.621989, 0.875173, 1.38154");
                    values ("0.004322291, 0.004899475, 0.005478226, 0.007648325, 0.009820986, 0.01389369, 0.01796825, 0.02611134, 0.04136667, 0.05662465, 0.08714092, 0.1442962, 0.2014515, 0.3157643, 0.5298702, 0.7439767, 1.172189", \
                            "0.00613334, 0.006636194, 0.007015574, 0.0086168, 0.01040212, 0.01404841, 0.01796578, 0.02611353, 0.04137542, 0.05663453, 0.08715015, 0.1442996, 0.2014557, 0.3157665, 0.529871, 0.7439771, 1.17219", \
                            "0.01017079, 0.01094763, 0.01167624, 0.01409843, 0.01619151, 0.01958929, 0.02244911, 0.02873444, 0.04216277, 0.05671711, 0.08716513, 0.144321, 0.201478, 0.3157695, 0.5298796, 0.7439798, 1.172192", \
                            "0.01223823, 0.01314431, 0.01398928, 0.01677648, 0.0191636, 0.02302131, 0.02635791, 0.03216015, 0.04431192, 0.05788466, 0.08716308, 0.1443455, 0.2014937, 0.3157834, 0.5298757, 0.7439848, 1.172197", \
                            "0.01415823, 0.01517945, 0.01613536, 0.01926091, 0.02192867, 0.0261989, 0.0298806, 0.03624943, 0.04731744, 0.05998077, 0.08787968, 0.1443231, 0.2015148, 0.3157919, 0.5298926, 0.7439958, 1.1722", \
                            "0.01766025, 0.01889836, 0.0200508, 0.02380592, 0.0269783, 0.0320157, 0.03632579, 0.0436847, 0.05501635, 0.06606761, 0.09142274, 0.1447069, 0.2015242, 0.3158349, 0.5298993, 0.7439924, 1.17221", \
                            "0.02129865, 0.02276201, 0.02411821, 0.02852211, 0.03223128, 0.03806826, 0.04303051, 0.051436, 0.06428782, 0.07511102, 0.09786732, 0.1475401, 0.2018773, 0.3158692, 0.5299438, 0.7440363, 1.172232", \
                            "0.02465903, 0.02631723, 0.02785414, 0.03285216, 0.03704179, 0.04362014, 0.0491716, 0.0585476, 0.07276458, 0.08466453, 0.1060345, 0.15239, 0.2042265, 0.3158565, 0.5299492, 0.744077, 1.172252", \
                            "0.03083403, 0.03282722, 0.03467559, 0.04070033, 0.04575104, 0.05365413, 0.06030502, 0.0714301, 0.08812651, 0.1019465, 0.125186, 0.1661979, 0.213439, 0.3181137, 0.5299786, 0.74414, 1.172289", \
                            "0.03739592, 0.03970628, 0.04185524, 0.04886644, 0.05476676, 0.0640088, 0.0717696, 0.08472139, 0.1039839, 0.1198183, 0.1461684, 0.1865969, 0.2291602, 0.3264473, 0.5301886, 0.7441388, 1.172325", \
                            "0.04358492, 0.04615735, 0.04856112, 0.05642073, 0.06305485, 0.07347701, 0.08223776, 0.09683975, 0.1184558, 0.136123, 0.1653236, 0.2092677, 0.2486105, 0.3392873, 0.5338618, 0.7442409, 1.172476", \
                            "0.0495159, 0.05232036, 0.05493938, 0.06354174, 0.0708256, 0.08230706, 0.09197613, 0.1080816, 0.1318982, 0.1512986, 0.1831745, 0.2307957, 0.2705842, 0.3552458, 0.541234, 0.7452162, 1.172588", \
                            "0.05525455, 0.05826268, 0.06107563, 0.0703382, 0.07820888, 0.09065073, 0.1011483, 0.1186693, 0.1445499, 0.1655407, 0.1999669, 0.2510521, 0.2934113, 0.3736762, 0.5516658, 0.7495035, 1.172599", \
                            "0.06795675, 0.07135583, 0.07454849, 0.08511874, 0.09416306, 0.1085363, 0.1207386, 0.1411572, 0.1713532, 0.1957929, 0.2356135, 0.2941549, 0.3421761, 0.4229551, 0.5841705, 0.7688505, 1.173779", \
                            "0.0801727, 0.0838856, 0.08737973, 0.09903199, 0.1090621, 0.1250949, 0.1387623, 0.1617146, 0.1957586, 0.2233114, 0.2680665, 0.3334007, 0.3866406, 0.4752408, 0.6255056, 0.7984035, 1.184686", \
                            "0.0920761, 0.09604639, 0.09979507, 0.1123662, 0.1232505, 0.1407332, 0.1556833, 0.1809182, 0.2184556, 0.2488473, 0.2982102, 0.3699003, 0.428045, 0.524103, 0.6730306, 0.8349104, 1.204335", \
                            "0.1037766, 0.1079483, 0.111904, 0.1252615, 0.1369075, 0.1556713, 0.1718072, 0.1990894, 0.2398213, 0.2728734, 0.3265077, 0.4041993, 0.4669135, 0.5700608, 0.7248712, 0.8773072, 1.230361");
                }
            }
        }
    }
}
