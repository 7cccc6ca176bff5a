/* sky130_fd_sc_hd__mux2i_1 at corner tt for the CI library, NLDM only, copied from
   build/full/lib/tt/cells/sky130_fd_sc_hd__mux2i_1.lib
   without its ECSM waveforms by bin/nisense committed --write --corner tt at commit 57f85af.
   nisense committed --check compares the record below with the tree and with
   the cell group after it, and make committed writes the file again.
record cell sky130_fd_sc_hd__mux2i_1
record corner tt
record command {bin/nisense committed --write --corner tt}
record commit {commit 57f85af}
record deck A0-Y-00 1fc43ae3cd5d655f0727c0259cc0ecc83dc4e8ebec6505edfdc4118c127b5056
record deck A0-Y-10 7ce5464d5a5026751f5dcb366e75d6d01e12e676dfc6599c7b3d6b3c32976c0a
record deck A1-Y-01 4febc820d67f248e8e3df6ddc093248136450ae2a068ac79a79916776c504261
record deck A1-Y-11 bf40e8f2628e1d942c0493df021af3d5a4f697d93eb27e15cd7ffd6f33371c87
record deck S-Y-01 463b4620d37688478b97db782522f7fb7cfb141a0ed9102a9a71d532982016ab
record deck S-Y-10 0208d4880ca5784c359bc32ad56a03af923e2eb062068c016b6fc21b043108d4
record grid 50d7adb63b51e91f62dd7c094ad614758d52d2bfd550f4ebbad9b5e6844a3b3d
record writer 3e1f2f301516f9d9ef7910a705b5576f86b69677be0076f9b00d4a2f8bf0c7da
record body e811f6218fc518aa77aa2c0c1a33211e4bf7f5b5665f0b898eda2922934ed0c0
*/
  cell ("sky130_fd_sc_hd__mux2i_1") {
    area : 10.0096;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A0") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002056406;
      rise_capacitance : 0.002056378;
      fall_capacitance : 0.002056406;
    }
    pin ("A1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002056389;
      rise_capacitance : 0.002056389;
      fall_capacitance : 0.002056378;
    }
    pin ("S") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.004044978;
      rise_capacitance : 0.004044978;
      fall_capacitance : 0.004036644;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.06875119;
      function : "(!A0&!S) | (!A1&S)";
      timing () {
        related_pin : "A0";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!A1&!S";
        sdf_cond : "A1 == 1'b0 && S == 1'b0";
        cell_rise (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0405341, 0.0516698, 0.0754057, 0.126636, 0.240326, 0.496613, 1.07829", \
            "0.0436189, 0.0545181, 0.0783871, 0.130273, 0.244738, 0.501703, 1.08287", \
            "0.0549344, 0.0652769, 0.0885606, 0.140432, 0.25558, 0.513391, 1.09587", \
            "0.081315, 0.0936244, 0.116718, 0.167613, 0.282539, 0.541016, 1.12426", \
            "0.123861, 0.142576, 0.176879, 0.235448, 0.348825, 0.60671, 1.19045", \
            "0.161563, 0.185577, 0.229806, 0.304931, 0.427754, 0.684346, 1.26767", \
            "0.194234, 0.222255, 0.274355, 0.36323, 0.506083, 0.763054, 1.34555", \
            "0.260916, 0.295631, 0.361283, 0.475245, 0.658984, 0.946618, 1.52673", \
            "0.321567, 0.3612, 0.436835, 0.570079, 0.787202, 1.12467, 1.70947");
        }
        rise_transition (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0628424, 0.0763592, 0.1068046, 0.1752678, 0.330017, 0.681322, 1.479397", \
            "0.0627712, 0.0763357, 0.1068022, 0.175272, 0.330014, 0.681313, 1.479399", \
            "0.0633459, 0.0760711, 0.1067647, 0.1752725, 0.330025, 0.681315, 1.479355", \
            "0.0759685, 0.0856072, 0.1106367, 0.175152, 0.330026, 0.681314, 1.479358", \
            "0.1104057, 0.1207632, 0.141048, 0.191926, 0.331472, 0.681332, 1.479394", \
            "0.141192, 0.153216, 0.178593, 0.227763, 0.349259, 0.681309, 1.479389", \
            "0.167751, 0.181594, 0.21048, 0.266453, 0.378567, 0.687661, 1.479401", \
            "0.218981, 0.236237, 0.272707, 0.34193, 0.46516, 0.734113, 1.479681", \
            "0.262439, 0.282077, 0.324667, 0.406172, 0.547515, 0.805511, 1.49831");
        }
        cell_fall (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.024703, 0.0287151, 0.0372862, 0.0557251, 0.0963094, 0.18732, 0.393216", \
            "0.0290764, 0.0331109, 0.0417434, 0.060287, 0.100984, 0.192091, 0.398122", \
            "0.0394056, 0.0436468, 0.0520941, 0.0706834, 0.111519, 0.202753, 0.408853", \
            "0.0539463, 0.0603368, 0.0726896, 0.0948628, 0.135889, 0.227222, 0.433392", \
            "0.0690043, 0.0787936, 0.0977933, 0.131888, 0.188887, 0.284093, 0.490135", \
            "0.0750798, 0.0877463, 0.112419, 0.156792, 0.230815, 0.348516, 0.555921", \
            "0.0755979, 0.0906436, 0.119976, 0.172832, 0.261038, 0.400628, 0.622122", \
            "0.0659753, 0.0854413, 0.123508, 0.192313, 0.307344, 0.488859, 0.767703", \
            "0.047954, 0.071036, 0.116235, 0.198075, 0.335218, 0.551639, 0.882456");
        }
        fall_transition (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.017976, 0.0225874, 0.0329719, 0.0564651, 0.1097971, 0.2309473, 0.506064", \
            "0.0177752, 0.0224735, 0.0329306, 0.0564544, 0.1097987, 0.2309488, 0.506051", \
            "0.0206873, 0.0245028, 0.033769, 0.0563445, 0.1097879, 0.2309476, 0.506051", \
            "0.0309534, 0.0360544, 0.0459694, 0.0646097, 0.1116308, 0.230941, 0.506058", \
            "0.0505302, 0.0579616, 0.0718675, 0.0964916, 0.139504, 0.239741, 0.506055", \
            "0.0691229, 0.0788554, 0.0967923, 0.1275773, 0.179117, 0.27139, 0.512132", \
            "0.0854081, 0.0971069, 0.1185585, 0.1549028, 0.214184, 0.313268, 0.532905", \
            "0.1183565, 0.1338174, 0.1620509, 0.2094007, 0.284648, 0.404563, 0.612334", \
            "0.147746, 0.166345, 0.200218, 0.256824, 0.346016, 0.484869, 0.71144");
        }
      }
      timing () {
        related_pin : "A0";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "A1&!S";
        sdf_cond : "A1 == 1'b1 && S == 1'b0";
        cell_rise (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0598877, 0.0704524, 0.0936362, 0.144624, 0.258289, 0.514724, 1.09639", \
            "0.0628995, 0.0735291, 0.096974, 0.14851, 0.262868, 0.519851, 1.10098", \
            "0.0733379, 0.0837842, 0.107079, 0.158818, 0.273819, 0.531573, 1.11389", \
            "0.102075, 0.111988, 0.134704, 0.185851, 0.300826, 0.559213, 1.14239", \
            "0.155678, 0.170578, 0.199759, 0.253239, 0.366976, 0.624945, 1.20866", \
            "0.202676, 0.221857, 0.259387, 0.327309, 0.445725, 0.702528, 1.28582", \
            "0.242441, 0.265045, 0.309419, 0.389707, 0.525097, 0.781173, 1.36369", \
            "0.320962, 0.349512, 0.40611, 0.509407, 0.683317, 0.964593, 1.54483", \
            "0.390188, 0.423161, 0.488973, 0.610325, 0.815969, 1.14451, 1.72751");
        }
        rise_transition (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.051355, 0.0647371, 0.094994, 0.1634385, 0.318514, 0.670274, 1.468753", \
            "0.0513487, 0.0647331, 0.0949937, 0.16344, 0.318507, 0.670257, 1.46879", \
            "0.0512556, 0.0646949, 0.0949892, 0.163442, 0.318515, 0.670257, 1.46875", \
            "0.0573897, 0.068767, 0.0962283, 0.163421, 0.318517, 0.670267, 1.468751", \
            "0.082835, 0.096093, 0.1206, 0.175434, 0.319102, 0.670276, 1.468754", \
            "0.106327, 0.122343, 0.152954, 0.207645, 0.334118, 0.670264, 1.468788", \
            "0.126706, 0.145381, 0.180665, 0.243355, 0.361151, 0.675222, 1.468768", \
            "0.165467, 0.189606, 0.23486, 0.313038, 0.444028, 0.718796, 1.468936", \
            "0.197826, 0.226268, 0.279932, 0.372432, 0.5231, 0.787872, 1.48599");
        }
        cell_fall (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0183471, 0.0221303, 0.0302664, 0.0481556, 0.0882579, 0.178986, 0.384963", \
            "0.0224274, 0.0262769, 0.0345865, 0.0526608, 0.0929173, 0.183755, 0.389774", \
            "0.0300003, 0.0352539, 0.0447819, 0.0629913, 0.103429, 0.194413, 0.400504", \
            "0.0382336, 0.0463591, 0.0611514, 0.0859668, 0.127801, 0.218882, 0.42506", \
            "0.0436141, 0.056187, 0.079145, 0.117693, 0.178678, 0.275796, 0.481803", \
            "0.0415865, 0.0579228, 0.0878018, 0.138074, 0.217477, 0.339278, 0.547619", \
            "0.0355956, 0.0549856, 0.0905276, 0.150428, 0.245112, 0.389717, 0.613858", \
            "0.0141801, 0.0392328, 0.0852253, 0.163131, 0.286617, 0.474795, 0.758299", \
            "-0.012869, 0.016573, 0.071026, 0.163519, 0.310626, 0.534999, 0.871453");
        }
        fall_transition (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0191455, 0.0237386, 0.0341221, 0.0576277, 0.1109542, 0.232022, 0.506972", \
            "0.0194951, 0.0237511, 0.0341005, 0.0576185, 0.1109531, 0.2320215, 0.506971", \
            "0.0257614, 0.0287195, 0.0367228, 0.0579685, 0.1109407, 0.2320186, 0.506972", \
            "0.0399496, 0.0437987, 0.0521201, 0.0690401, 0.1139317, 0.232012, 0.506971", \
            "0.0665439, 0.0717933, 0.0827887, 0.1043512, 0.144862, 0.242415, 0.506974", \
            "0.0915277, 0.0981511, 0.1119911, 0.1384808, 0.186377, 0.275853, 0.513912", \
            "0.1134143, 0.1211682, 0.1374278, 0.1684006, 0.223116, 0.319005, 0.535677", \
            "0.1576667, 0.1674453, 0.1882236, 0.2279467, 0.296865, 0.412321, 0.616899", \
            "0.196994, 0.208358, 0.232779, 0.279743, 0.361017, 0.4943, 0.717275");
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!A0&S";
        sdf_cond : "A0 == 1'b0 && S == 1'b1";
        cell_rise (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0404085, 0.051539, 0.0752765, 0.12651, 0.240203, 0.496498, 1.07817", \
            "0.0435298, 0.0544275, 0.0782968, 0.130184, 0.244651, 0.501617, 1.08278", \
            "0.054884, 0.0652092, 0.0884918, 0.140366, 0.255515, 0.513328, 1.0958", \
            "0.0812989, 0.0936, 0.116666, 0.16756, 0.282488, 0.540966, 1.12421", \
            "0.123853, 0.142563, 0.176859, 0.235413, 0.348781, 0.606667, 1.19041", \
            "0.161557, 0.185569, 0.229793, 0.304908, 0.427711, 0.684306, 1.26763", \
            "0.194229, 0.222249, 0.274345, 0.363213, 0.50605, 0.763014, 1.34551", \
            "0.260912, 0.295626, 0.361276, 0.475234, 0.658963, 0.946579, 1.52669", \
            "0.321563, 0.361196, 0.43683, 0.57007, 0.787186, 1.12464, 1.70943");
        }
        rise_transition (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0628656, 0.0763943, 0.1068432, 0.1753053, 0.330056, 0.681363, 1.479441", \
            "0.0627601, 0.0763506, 0.1068366, 0.1753078, 0.330053, 0.681353, 1.479444", \
            "0.0633154, 0.0760471, 0.1067739, 0.1753096, 0.330063, 0.681355, 1.479398", \
            "0.0759456, 0.0855903, 0.1106255, 0.175158, 0.330064, 0.681355, 1.479397", \
            "0.1103922, 0.1207457, 0.14103, 0.191923, 0.33149, 0.681372, 1.479435", \
            "0.141187, 0.153208, 0.178578, 0.227753, 0.349266, 0.681343, 1.479427", \
            "0.167751, 0.181588, 0.210471, 0.266441, 0.37857, 0.687672, 1.479439", \
            "0.218983, 0.23624, 0.272704, 0.341922, 0.465155, 0.734124, 1.479713", \
            "0.262441, 0.282079, 0.324663, 0.406166, 0.547503, 0.805526, 1.49833");
        }
        cell_fall (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0248573, 0.0288694, 0.0374365, 0.0558621, 0.0964273, 0.187423, 0.393314", \
            "0.0291719, 0.0332116, 0.0418454, 0.0603797, 0.10106, 0.192153, 0.398176", \
            "0.0394337, 0.0436804, 0.0521483, 0.0707448, 0.111564, 0.202784, 0.408875", \
            "0.0539543, 0.0603453, 0.0727017, 0.0948864, 0.135926, 0.22724, 0.433397", \
            "0.0690068, 0.0787914, 0.0977916, 0.131889, 0.188899, 0.284119, 0.490138", \
            "0.0750752, 0.0877414, 0.112414, 0.156788, 0.230816, 0.348533, 0.555931", \
            "0.0755938, 0.0906397, 0.119968, 0.172825, 0.261033, 0.400634, 0.622141", \
            "0.0659703, 0.0854333, 0.123498, 0.192302, 0.307334, 0.488855, 0.767714", \
            "0.047947, 0.071027, 0.116224, 0.198064, 0.335207, 0.551631, 0.882459");
        }
        fall_transition (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0180024, 0.0225924, 0.0329414, 0.0563865, 0.1096868, 0.2308176, 0.505933", \
            "0.0178291, 0.0225048, 0.0329174, 0.056385, 0.1096865, 0.2308212, 0.50592", \
            "0.0207157, 0.0245336, 0.0337817, 0.0563137, 0.1096864, 0.2308214, 0.50592", \
            "0.0309511, 0.0360539, 0.0459734, 0.0646067, 0.1115764, 0.230822, 0.505928", \
            "0.0505139, 0.0579519, 0.0718571, 0.0964866, 0.139491, 0.239674, 0.505935", \
            "0.0691085, 0.0788405, 0.0967791, 0.1275683, 0.17911, 0.271352, 0.512037", \
            "0.0853928, 0.0970911, 0.1185466, 0.1548913, 0.214177, 0.313249, 0.532829", \
            "0.1183396, 0.1338017, 0.1620366, 0.2093887, 0.28464, 0.404552, 0.612292", \
            "0.147729, 0.166331, 0.200205, 0.25681, 0.346006, 0.48486, 0.711423");
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "A0&S";
        sdf_cond : "A0 == 1'b1 && S == 1'b1";
        cell_rise (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0597842, 0.0703617, 0.0935659, 0.144571, 0.258246, 0.514698, 1.09636", \
            "0.0628398, 0.0734817, 0.0969444, 0.148496, 0.262865, 0.519854, 1.10099", \
            "0.0732944, 0.0837549, 0.107069, 0.158825, 0.273838, 0.5316, 1.11392", \
            "0.102062, 0.111963, 0.134689, 0.185861, 0.300854, 0.559251, 1.14244", \
            "0.155675, 0.170577, 0.19976, 0.253232, 0.366997, 0.624983, 1.20871", \
            "0.202679, 0.221862, 0.259393, 0.327315, 0.445733, 0.702562, 1.28587", \
            "0.242439, 0.26505, 0.309426, 0.389716, 0.525103, 0.781199, 1.36373", \
            "0.320961, 0.349517, 0.406121, 0.509419, 0.68333, 0.964604, 1.54486", \
            "0.390194, 0.423166, 0.488982, 0.610339, 0.815984, 1.14452, 1.72754");
        }
        rise_transition (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0514762, 0.0648556, 0.0951127, 0.1635592, 0.318629, 0.67039, 1.468869", \
            "0.0514593, 0.0648477, 0.095114, 0.1635575, 0.318624, 0.670374, 1.468908", \
            "0.0513069, 0.0647771, 0.0951008, 0.1635616, 0.31863, 0.670374, 1.468866", \
            "0.0574039, 0.0687989, 0.0962856, 0.163521, 0.318634, 0.670383, 1.468874", \
            "0.082858, 0.096118, 0.12062, 0.17549, 0.319195, 0.670393, 1.468872", \
            "0.106363, 0.122367, 0.152977, 0.207676, 0.334187, 0.670383, 1.468898", \
            "0.126735, 0.145411, 0.180685, 0.24338, 0.361204, 0.675307, 1.46889", \
            "0.165496, 0.189631, 0.234884, 0.31306, 0.44406, 0.718864, 1.46905", \
            "0.197859, 0.226296, 0.27996, 0.372455, 0.523131, 0.787927, 1.48609");
        }
        cell_fall (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0184636, 0.0222691, 0.0304294, 0.0483327, 0.0884364, 0.179163, 0.385138", \
            "0.0224791, 0.0263578, 0.0347016, 0.052796, 0.0930544, 0.183889, 0.389908", \
            "0.0300198, 0.0352838, 0.0448316, 0.0630879, 0.103533, 0.194515, 0.400606", \
            "0.0382437, 0.0463732, 0.0611754, 0.0860107, 0.127882, 0.218965, 0.42514", \
            "0.0436209, 0.0561955, 0.0791574, 0.117714, 0.178718, 0.275868, 0.481873", \
            "0.0415934, 0.0579298, 0.0878108, 0.138088, 0.217502, 0.339328, 0.547686", \
            "0.035604, 0.0549935, 0.0905354, 0.150439, 0.245131, 0.389754, 0.613924", \
            "0.0141869, 0.039236, 0.0852293, 0.163139, 0.286629, 0.474818, 0.758346", \
            "-0.012867, 0.016577, 0.071031, 0.163524, 0.310635, 0.535016, 0.871488");
        }
        fall_transition (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0192189, 0.0237997, 0.0341586, 0.0576236, 0.1109093, 0.2319578, 0.506902", \
            "0.019569, 0.0238241, 0.0341571, 0.0576237, 0.110909, 0.2319571, 0.506901", \
            "0.0258045, 0.0287729, 0.0367773, 0.0580016, 0.1109083, 0.2319553, 0.506901", \
            "0.0399599, 0.0438166, 0.0521505, 0.0690738, 0.113933, 0.231955, 0.506901", \
            "0.0665414, 0.071795, 0.0827969, 0.1043692, 0.144879, 0.242397, 0.506906", \
            "0.0915211, 0.0981476, 0.1119929, 0.1384904, 0.186393, 0.275848, 0.513873", \
            "0.1134043, 0.1211625, 0.1374267, 0.1684067, 0.223128, 0.319011, 0.535649", \
            "0.1576562, 0.1674356, 0.1882205, 0.2279492, 0.296873, 0.412331, 0.616884", \
            "0.196983, 0.208349, 0.232774, 0.279744, 0.361022, 0.49431, 0.717266");
        }
      }
      timing () {
        related_pin : "S";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!A0&A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0690372, 0.0790866, 0.101495, 0.151642, 0.2646, 0.520159, 1.10164", \
            "0.0741504, 0.0842993, 0.106892, 0.157274, 0.270478, 0.526532, 1.10771", \
            "0.0864557, 0.0965788, 0.119188, 0.169748, 0.283302, 0.539769, 1.1213", \
            "0.113494, 0.12357, 0.14608, 0.196575, 0.310295, 0.56715, 1.14906", \
            "0.164408, 0.177401, 0.204175, 0.257529, 0.371316, 0.628406, 1.21073", \
            "0.211244, 0.227476, 0.259928, 0.322281, 0.441491, 0.698861, 1.28145", \
            "0.250872, 0.270221, 0.308359, 0.379429, 0.510145, 0.76929, 1.35216", \
            "0.328365, 0.353726, 0.40338, 0.493649, 0.650613, 0.93123, 1.51511", \
            "0.397216, 0.426998, 0.485721, 0.592519, 0.774392, 1.08592, 1.67792");
        }
        rise_transition (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0514735, 0.0647762, 0.0948944, 0.1631941, 0.318161, 0.669874, 1.468446", \
            "0.0514801, 0.0647789, 0.0948996, 0.163203, 0.318179, 0.669888, 1.468409", \
            "0.0515267, 0.0648165, 0.0949371, 0.1632481, 0.318223, 0.6699, 1.468348", \
            "0.0546069, 0.0669933, 0.095679, 0.163372, 0.318357, 0.670052, 1.468537", \
            "0.071996, 0.084169, 0.110197, 0.171052, 0.319201, 0.670164, 1.468598", \
            "0.092409, 0.105436, 0.133053, 0.191234, 0.329256, 0.670233, 1.468664", \
            "0.112089, 0.126159, 0.155407, 0.215515, 0.346464, 0.674918, 1.468717", \
            "0.152651, 0.169427, 0.203273, 0.269255, 0.401548, 0.703794, 1.469748", \
            "0.186857, 0.20639, 0.245281, 0.318644, 0.458276, 0.749277, 1.4836");
        }
        cell_fall (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0272205, 0.0310919, 0.03946, 0.0576847, 0.0981, 0.189036, 0.394861", \
            "0.0313052, 0.0351991, 0.0436017, 0.061866, 0.102319, 0.193274, 0.39919", \
            "0.0399435, 0.0440711, 0.0525707, 0.0709207, 0.111468, 0.202491, 0.408456", \
            "0.0541038, 0.0594911, 0.0701981, 0.0909382, 0.132243, 0.223486, 0.429576", \
            "0.071356, 0.0795965, 0.0956411, 0.124764, 0.175944, 0.271337, 0.47797", \
            "0.0798403, 0.0907496, 0.111944, 0.150038, 0.214237, 0.323415, 0.53331", \
            "0.0824027, 0.0956012, 0.121231, 0.167142, 0.243609, 0.36791, 0.588189", \
            "0.0766433, 0.0942573, 0.128481, 0.189652, 0.290673, 0.449485, 0.705746", \
            "0.062055, 0.08331, 0.124671, 0.198653, 0.320609, 0.510591, 0.804942");
        }
        fall_transition (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0180231, 0.0226066, 0.0329399, 0.0563666, 0.1096489, 0.2307506, 0.505827", \
            "0.0179608, 0.0225674, 0.0329305, 0.0563696, 0.1096562, 0.2307662, 0.505837", \
            "0.0197276, 0.0239097, 0.0336676, 0.0564651, 0.1096746, 0.2307994, 0.505894", \
            "0.0275421, 0.0318928, 0.0412416, 0.0615797, 0.111214, 0.230813, 0.505917", \
            "0.0446542, 0.0502643, 0.0615172, 0.0835492, 0.128674, 0.236808, 0.505928", \
            "0.0617402, 0.0687604, 0.082514, 0.1080524, 0.156058, 0.256445, 0.510686", \
            "0.077121, 0.0853945, 0.1014356, 0.130536, 0.182624, 0.284035, 0.52335", \
            "0.1087323, 0.1194753, 0.1401225, 0.1767337, 0.23894, 0.349113, 0.573535", \
            "0.136873, 0.149747, 0.174396, 0.217708, 0.289565, 0.41072, 0.639829");
        }
      }
      timing () {
        related_pin : "S";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "A0&!A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0846023, 0.0947105, 0.117178, 0.167295, 0.2801, 0.536054, 1.11792", \
            "0.0893046, 0.0994655, 0.122033, 0.172327, 0.285475, 0.541512, 1.12359", \
            "0.0983309, 0.108513, 0.13118, 0.181679, 0.29505, 0.551328, 1.13275", \
            "0.110755, 0.120956, 0.143642, 0.194265, 0.307875, 0.564626, 1.146", \
            "0.12447, 0.13465, 0.157369, 0.208134, 0.321972, 0.578797, 1.16059", \
            "0.130679, 0.140849, 0.163534, 0.214248, 0.328169, 0.585166, 1.16708", \
            "0.131966, 0.142152, 0.164828, 0.215508, 0.329402, 0.586535, 1.1688", \
            "0.125277, 0.135587, 0.158328, 0.208967, 0.322814, 0.579932, 1.16217", \
            "0.111003, 0.121581, 0.14454, 0.195215, 0.309041, 0.566142, 1.1486");
        }
        rise_transition (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.051253, 0.0645946, 0.0947877, 0.1631675, 0.318173, 0.669883, 1.468425", \
            "0.051389, 0.0647422, 0.0949541, 0.1633422, 0.31834, 0.670008, 1.468513", \
            "0.0514777, 0.0648373, 0.0950731, 0.163504, 0.318543, 0.670233, 1.46866", \
            "0.0517364, 0.0650545, 0.0952282, 0.163554, 0.318611, 0.670351, 1.468806", \
            "0.0518964, 0.065218, 0.095437, 0.163859, 0.318793, 0.670375, 1.468856", \
            "0.052237, 0.065444, 0.095513, 0.163889, 0.318947, 0.670528, 1.46886", \
            "0.05277, 0.065836, 0.095714, 0.163931, 0.319004, 0.670642, 1.468931", \
            "0.0546577, 0.067336, 0.096589, 0.164228, 0.319055, 0.670786, 1.46908", \
            "0.057192, 0.069498, 0.098045, 0.164823, 0.319227, 0.67084, 1.469221");
        }
        cell_fall (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0626282, 0.0667033, 0.0753541, 0.0938348, 0.134379, 0.22537, 0.431302", \
            "0.0679371, 0.0720166, 0.0806728, 0.0991618, 0.139723, 0.230719, 0.436616", \
            "0.081451, 0.0855423, 0.0942213, 0.112739, 0.153329, 0.244368, 0.450397", \
            "0.111164, 0.115324, 0.124109, 0.142743, 0.183414, 0.274496, 0.480527", \
            "0.161471, 0.165825, 0.174944, 0.194016, 0.235093, 0.32634, 0.532411", \
            "0.206397, 0.210973, 0.22041, 0.239854, 0.281152, 0.372664, 0.578855", \
            "0.244634, 0.24948, 0.259292, 0.279128, 0.320701, 0.412242, 0.618658", \
            "0.320118, 0.3256, 0.336386, 0.357265, 0.39958, 0.491303, 0.697748", \
            "0.386448, 0.3925, 0.404249, 0.426304, 0.469498, 0.561529, 0.767956");
        }
        fall_transition (nisense_delay_9x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
          index_2 ("0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745");
          values ("0.0191643, 0.0236676, 0.0338255, 0.0569361, 0.1099029, 0.230898, 0.505968", \
            "0.0191762, 0.0236761, 0.0338344, 0.0569494, 0.1099254, 0.230944, 0.506033", \
            "0.0191867, 0.0236881, 0.0338437, 0.0569557, 0.109931, 0.230952, 0.506049", \
            "0.019587, 0.024037, 0.034091, 0.057078, 0.109965, 0.230954, 0.506059", \
            "0.021046, 0.025426, 0.035358, 0.058109, 0.110589, 0.231151, 0.506057", \
            "0.023031, 0.027245, 0.036852, 0.059097, 0.111125, 0.231512, 0.506249", \
            "0.025104, 0.029215, 0.038545, 0.060257, 0.111644, 0.231759, 0.50646", \
            "0.029464, 0.033571, 0.042601, 0.06332, 0.113163, 0.232091, 0.506771", \
            "0.033249, 0.037461, 0.046499, 0.066622, 0.115044, 0.232649, 0.506807");
        }
      }
    }
  }
