/* drs_tt: written by drschar (make lib) from the netlists that signoff extract writes; do not edit */
/* corner tt: process tt, 1.2 V, 25 C, res typ, cap typ */
library (drs_tt) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt;
  lu_table_template (delay_grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04");
  }
  power_lut_template (energy_grid) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04");
  }
  power_lut_template (energy_slew) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1.2");
  }
  cell (drs_th22_1) {
    area : 16.3296;
    cell_leakage_power : 139.989;
    leakage_power () {
      when : "!A & !B & !IQ";
      value : 123.193;
    }
    leakage_power () {
      when : "A & !B & !IQ";
      value : 127.239;
    }
    leakage_power () {
      when : "!A & B & !IQ";
      value : 142.484;
    }
    leakage_power () {
      when : "A & B & IQ";
      value : 121.963;
    }
    leakage_power () {
      when : "!A & B & IQ";
      value : 153.129;
    }
    leakage_power () {
      when : "A & !B & IQ";
      value : 171.924;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, \
               L L : - : L, \
               H L : - : N, \
               L H : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00372708;
      rise_capacitance : 0.00373444;
      fall_capacitance : 0.00371973;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00145578, -0.00149908, -0.00152632, -0.00154419, -0.00155855, -0.00156827");
        }
        fall_power (energy_slew) {
          values ("0.00277377, 0.00275588, 0.0027521, 0.00275006, 0.00274767, 0.00274637");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0035578;
      rise_capacitance : 0.00355114;
      fall_capacitance : 0.00356445;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00202701, -0.00213136, -0.00219576, -0.00223658, -0.00226707, -0.00228922");
        }
        fall_power (energy_slew) {
          values ("0.00283442, 0.00283725, 0.00283613, 0.00283522, 0.00283554, 0.00283599");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.0943489, 0.102349, 0.116591, 0.138133, 0.178866, 0.258351", \
                  "0.101302, 0.10925, 0.123425, 0.144964, 0.18571, 0.265211", \
                  "0.119993, 0.127816, 0.14181, 0.163256, 0.204083, 0.283753", \
                  "0.163492, 0.171448, 0.185427, 0.206833, 0.247709, 0.327619", \
                  "0.236536, 0.245416, 0.260233, 0.281973, 0.322818, 0.402753", \
                  "0.338514, 0.34999, 0.367993, 0.391769, 0.432944, 0.51208");
        }
        rise_transition (delay_grid) {
          values ("0.0309922, 0.0386943, 0.0546656, 0.0819579, 0.138283, 0.252097", \
                  "0.0309801, 0.0386977, 0.0545436, 0.0820197, 0.138003, 0.252041", \
                  "0.0310127, 0.0387436, 0.054673, 0.0820516, 0.13819, 0.251993", \
                  "0.0332773, 0.0404443, 0.0557033, 0.0825934, 0.138252, 0.251785", \
                  "0.0435354, 0.0492669, 0.0623699, 0.0869908, 0.140794, 0.253136", \
                  "0.0617368, 0.0673536, 0.0783198, 0.0986908, 0.14725, 0.255443");
        }
        cell_fall (delay_grid) {
          values ("0.115299, 0.123586, 0.137609, 0.157648, 0.193583, 0.261831", \
                  "0.120799, 0.128985, 0.142939, 0.162946, 0.198901, 0.267149", \
                  "0.137563, 0.145643, 0.159407, 0.179342, 0.215311, 0.283644", \
                  "0.179247, 0.187295, 0.201083, 0.221094, 0.257299, 0.325899", \
                  "0.24885, 0.257799, 0.272571, 0.293373, 0.330262, 0.399542", \
                  "0.34014, 0.351235, 0.368761, 0.391715, 0.429802, 0.498894");
        }
        fall_transition (delay_grid) {
          values ("0.0330349, 0.039382, 0.0520346, 0.073385, 0.117032, 0.206395", \
                  "0.0329703, 0.0393436, 0.0519661, 0.0733058, 0.11697, 0.206322", \
                  "0.0330065, 0.0393782, 0.0520616, 0.0733473, 0.116966, 0.206293", \
                  "0.0346511, 0.0407008, 0.0529317, 0.0739454, 0.117123, 0.206435", \
                  "0.0444857, 0.0497024, 0.060559, 0.0799101, 0.121372, 0.208976", \
                  "0.0615579, 0.0666053, 0.0761533, 0.0926139, 0.129844, 0.213459");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.0928971, 0.100862, 0.115036, 0.136564, 0.177345, 0.256951", \
                  "0.100547, 0.108498, 0.122651, 0.144163, 0.184936, 0.264537", \
                  "0.118658, 0.126512, 0.140568, 0.16203, 0.202888, 0.282639", \
                  "0.158151, 0.166093, 0.180168, 0.201636, 0.242528, 0.322495", \
                  "0.227295, 0.236173, 0.251211, 0.273263, 0.31432, 0.394177", \
                  "0.328214, 0.339341, 0.35713, 0.381144, 0.423196, 0.502895");
        }
        rise_transition (delay_grid) {
          values ("0.0309738, 0.0387207, 0.054575, 0.0820149, 0.138247, 0.252006", \
                  "0.0309762, 0.0387046, 0.0546045, 0.082015, 0.137992, 0.251953", \
                  "0.0310056, 0.0386834, 0.0546018, 0.0819122, 0.138211, 0.251555", \
                  "0.0326962, 0.0400975, 0.0554518, 0.0824336, 0.138311, 0.251748", \
                  "0.0407149, 0.0472642, 0.0611898, 0.0864045, 0.140476, 0.252109", \
                  "0.0565989, 0.0626616, 0.0747892, 0.0968455, 0.146501, 0.255358");
        }
        cell_fall (delay_grid) {
          values ("0.110452, 0.118636, 0.132549, 0.15252, 0.188513, 0.256883", \
                  "0.117697, 0.125866, 0.139745, 0.159716, 0.195698, 0.264039", \
                  "0.133753, 0.141855, 0.155672, 0.175633, 0.211666, 0.280066", \
                  "0.168785, 0.176952, 0.190802, 0.210864, 0.247106, 0.315726", \
                  "0.228788, 0.237826, 0.252841, 0.273939, 0.311081, 0.380142", \
                  "0.311362, 0.32225, 0.339712, 0.363135, 0.402128, 0.472117");
        }
        fall_transition (delay_grid) {
          values ("0.0329887, 0.039342, 0.0519861, 0.0732889, 0.116987, 0.20631", \
                  "0.0329787, 0.0392995, 0.0519616, 0.0732922, 0.116934, 0.206355", \
                  "0.0329993, 0.0393399, 0.0519928, 0.0733002, 0.116946, 0.206207", \
                  "0.0344464, 0.0405555, 0.0528954, 0.0738676, 0.117092, 0.20622", \
                  "0.0418954, 0.0476923, 0.0593252, 0.0791666, 0.120797, 0.207999", \
                  "0.0559997, 0.0616686, 0.0723548, 0.0904367, 0.129119, 0.213166");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_grid) {
          values ("0.00607307, 0.00621575, 0.0064137, 0.00658782, 0.0067022, 0.00672381", \
                  "0.00592207, 0.0060591, 0.00625027, 0.00641832, 0.00654331, 0.00657579", \
                  "0.00568538, 0.00579785, 0.00595361, 0.0061072, 0.00624269, 0.00631685", \
                  "0.00544233, 0.00552966, 0.00565424, 0.00578798, 0.0059476, 0.00606998", \
                  "0.00567483, 0.00572677, 0.00582147, 0.00593889, 0.00607736, 0.00618111", \
                  "0.00692756, 0.00693491, 0.00697029, 0.00703608, 0.00714319, 0.00729411");
        }
        fall_power (energy_grid) {
          values ("0.0115329, 0.0117051, 0.0119393, 0.0121447, 0.0123015, 0.0123947", \
                  "0.0113435, 0.0115074, 0.0117342, 0.0119382, 0.0121, 0.0121972", \
                  "0.0111311, 0.0112734, 0.011467, 0.0116562, 0.0118298, 0.0119507", \
                  "0.0109356, 0.0110447, 0.0112074, 0.0113907, 0.011599, 0.0117833", \
                  "0.011161, 0.0112321, 0.0113465, 0.0114972, 0.0116978, 0.0119102", \
                  "0.0124041, 0.012426, 0.0124846, 0.0125854, 0.0127494, 0.012959");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_grid) {
          values ("0.00545181, 0.00559139, 0.005782, 0.00595044, 0.00607904, 0.00613987", \
                  "0.00532698, 0.00546252, 0.00564847, 0.005816, 0.00595171, 0.00601316", \
                  "0.00519108, 0.00530842, 0.00547531, 0.00563682, 0.00578297, 0.0058652", \
                  "0.00500574, 0.00510243, 0.00524117, 0.00539179, 0.00554802, 0.00567839", \
                  "0.0051188, 0.00518024, 0.00528499, 0.00541685, 0.00556907, 0.00567664", \
                  "0.00614384, 0.00616385, 0.00621541, 0.0062951, 0.00642076, 0.00657063");
        }
        fall_power (energy_grid) {
          values ("0.0114987, 0.0116611, 0.0118823, 0.0120853, 0.012262, 0.0123909", \
                  "0.0114168, 0.011577, 0.011794, 0.0119966, 0.0121764, 0.0123057", \
                  "0.0113347, 0.0114827, 0.0116851, 0.0118836, 0.0120697, 0.0122127", \
                  "0.0111998, 0.0113205, 0.0114981, 0.0116945, 0.0119082, 0.0120939", \
                  "0.0113048, 0.0113898, 0.0115214, 0.0116856, 0.0118967, 0.0121121", \
                  "0.0123148, 0.012355, 0.0124342, 0.0125548, 0.012733, 0.0129524");
        }
      }
    }
  }
  cell (drs_nclbit_1) {
    area : 45.36;
    cell_leakage_power : 390.609;
    leakage_power () {
      when : "!D0 & !D1 & !KI & !IQ0 & !IQ1";
      value : 358.484;
    }
    leakage_power () {
      when : "D0 & !D1 & !KI & !IQ0 & !IQ1";
      value : 358.205;
    }
    leakage_power () {
      when : "!D0 & D1 & !KI & !IQ0 & !IQ1";
      value : 358.205;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & !IQ0 & !IQ1";
      value : 388.415;
    }
    leakage_power () {
      when : "D0 & !D1 & KI & IQ0 & !IQ1";
      value : 394.157;
    }
    leakage_power () {
      when : "!D0 & D1 & KI & !IQ0 & IQ1";
      value : 394.157;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & IQ0 & !IQ1";
      value : 433.295;
    }
    leakage_power () {
      when : "D0 & !D1 & !KI & IQ0 & !IQ1";
      value : 440.15;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & !IQ0 & IQ1";
      value : 433.295;
    }
    leakage_power () {
      when : "!D0 & D1 & !KI & !IQ0 & IQ1";
      value : 440.15;
    }
    leakage_power () {
      when : "!D0 & D1 & KI & IQ0 & IQ1";
      value : 346.757;
    }
    leakage_power () {
      when : "D0 & !D1 & KI & IQ0 & IQ1";
      value : 346.757;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & IQ0 & IQ1";
      value : 385.895;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("D0 D1 KI", "IQ0 IQ1") {
      table : "L L L : - - : L L, \
               L L H : - - : N N, \
               L H L : - - : L N, \
               L H H : - - : N H, \
               H L L : - - : N L, \
               H L H : - - : H N";
    }
    pin (IQ0) {
      direction : internal;
      internal_node : "IQ0";
    }
    pin (IQ1) {
      direction : internal;
      internal_node : "IQ1";
    }
    pin (D0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00402223;
      rise_capacitance : 0.00407933;
      fall_capacitance : 0.00396513;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00172772, -0.00178128, -0.00182027, -0.00184481, -0.00186257, -0.00187461");
        }
        fall_power (energy_slew) {
          values ("0.00311889, 0.00311005, 0.00310864, 0.00310736, 0.00310576, 0.00310486");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00402237;
      rise_capacitance : 0.00407947;
      fall_capacitance : 0.00396526;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00172766, -0.00178149, -0.00182029, -0.00184481, -0.0018629, -0.00187457");
        }
        fall_power (energy_slew) {
          values ("0.00311925, 0.00311021, 0.00310845, 0.00310738, 0.00310605, 0.00310479");
        }
      }
    }
    pin (KI) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0121521;
      rise_capacitance : 0.0121505;
      fall_capacitance : 0.0121538;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00803214, -0.008193, -0.0083004, -0.00836679, -0.00841265, -0.00844555");
        }
        fall_power (energy_slew) {
          values ("0.00961972, 0.00958639, 0.00957324, 0.00956755, 0.00956756, 0.00956955");
        }
      }
    }
    pin (Q0) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      state_function : "IQ0";
      timing () {
        related_pin : "D0";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.128983, 0.135178, 0.146898, 0.165355, 0.200735, 0.26992", \
                  "0.135789, 0.141976, 0.153691, 0.172182, 0.207601, 0.276783", \
                  "0.154025, 0.160157, 0.17182, 0.190262, 0.225734, 0.295077", \
                  "0.199654, 0.205786, 0.217416, 0.235897, 0.271475, 0.341086", \
                  "0.285417, 0.291879, 0.303876, 0.322579, 0.358308, 0.428018", \
                  "0.410791, 0.418454, 0.432019, 0.451942, 0.488106, 0.557515");
        }
        rise_transition (delay_grid) {
          values ("0.0524972, 0.0588842, 0.072483, 0.0960586, 0.144408, 0.242648", \
                  "0.0524685, 0.0588691, 0.0724404, 0.0960058, 0.144363, 0.242579", \
                  "0.0524946, 0.0588918, 0.072486, 0.0959675, 0.144337, 0.242526", \
                  "0.0531815, 0.0594203, 0.0728405, 0.0961693, 0.144427, 0.242481", \
                  "0.0611314, 0.0663934, 0.0784249, 0.100277, 0.146776, 0.243713", \
                  "0.0794086, 0.0834943, 0.0932241, 0.111615, 0.153881, 0.24714");
        }
        cell_fall (delay_grid) {
          values ("0.136915, 0.143481, 0.155663, 0.174462, 0.209762, 0.277884", \
                  "0.142675, 0.149216, 0.161399, 0.180209, 0.21552, 0.283657", \
                  "0.159345, 0.165835, 0.177963, 0.196783, 0.232173, 0.300394", \
                  "0.2009, 0.207389, 0.219535, 0.238438, 0.274046, 0.342567", \
                  "0.272269, 0.279069, 0.291676, 0.311044, 0.347175, 0.416325", \
                  "0.365604, 0.37338, 0.387317, 0.407807, 0.444533, 0.513413");
        }
        fall_transition (delay_grid) {
          values ("0.0551273, 0.0608007, 0.0730336, 0.0942319, 0.137869, 0.22722", \
                  "0.0550997, 0.0607747, 0.072991, 0.0941971, 0.137838, 0.227114", \
                  "0.0551646, 0.0608258, 0.0730363, 0.0941908, 0.137871, 0.227078", \
                  "0.0561843, 0.0616963, 0.0736827, 0.0946612, 0.137989, 0.22709", \
                  "0.0647888, 0.0694891, 0.080351, 0.100037, 0.141886, 0.229569", \
                  "0.0826025, 0.0861216, 0.0949613, 0.111818, 0.149837, 0.233997");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.134505, 0.140716, 0.152423, 0.170735, 0.205681, 0.274211", \
                  "0.141145, 0.147332, 0.159041, 0.177391, 0.212421, 0.281012", \
                  "0.157964, 0.164086, 0.17568, 0.194011, 0.229201, 0.298034", \
                  "0.198013, 0.204141, 0.215786, 0.234242, 0.269713, 0.339046", \
                  "0.276909, 0.283437, 0.295526, 0.314372, 0.3501, 0.419544", \
                  "0.399225, 0.406769, 0.420271, 0.440373, 0.477052, 0.546861");
        }
        rise_transition (delay_grid) {
          values ("0.0524661, 0.0588632, 0.0724532, 0.0959869, 0.144326, 0.242632", \
                  "0.0524458, 0.0588476, 0.0724397, 0.0959981, 0.144362, 0.24245", \
                  "0.0525154, 0.0589123, 0.0724959, 0.0960365, 0.144318, 0.242512", \
                  "0.0533784, 0.0595956, 0.0730207, 0.0962895, 0.144477, 0.242624", \
                  "0.0593675, 0.0650556, 0.0774009, 0.0994767, 0.146088, 0.243172", \
                  "0.0745786, 0.0791705, 0.0896806, 0.109521, 0.152918, 0.246577");
        }
        cell_fall (delay_grid) {
          values ("0.139177, 0.145686, 0.15772, 0.176216, 0.210981, 0.278506", \
                  "0.145701, 0.152202, 0.16427, 0.182834, 0.217683, 0.285227", \
                  "0.160709, 0.167156, 0.179182, 0.197797, 0.232812, 0.300508", \
                  "0.194882, 0.201368, 0.213506, 0.232333, 0.267749, 0.335898", \
                  "0.256041, 0.262973, 0.275768, 0.295329, 0.331558, 0.400369", \
                  "0.340052, 0.347917, 0.362048, 0.382999, 0.420575, 0.490209");
        }
        fall_transition (delay_grid) {
          values ("0.0551289, 0.0608104, 0.0730529, 0.094295, 0.137918, 0.227234", \
                  "0.0551147, 0.0607835, 0.0730338, 0.0942517, 0.137923, 0.227174", \
                  "0.0551949, 0.0608755, 0.0731021, 0.094312, 0.137898, 0.227177", \
                  "0.0566487, 0.0620622, 0.0739319, 0.0948376, 0.13815, 0.227226", \
                  "0.0633467, 0.0683525, 0.0795813, 0.0994811, 0.141328, 0.229269", \
                  "0.0780506, 0.0822172, 0.0920394, 0.11015, 0.149363, 0.233851");
        }
      }
      internal_power () {
        related_pin : "D0";
        rise_power (energy_grid) {
          values ("0.0131363, 0.0132742, 0.0134644, 0.0136497, 0.0138208, 0.0139522", \
                  "0.0129683, 0.0131035, 0.0132956, 0.0134884, 0.0136703, 0.0138069", \
                  "0.0126727, 0.012797, 0.0129743, 0.0131634, 0.0133638, 0.0135329", \
                  "0.0123099, 0.0124228, 0.0125895, 0.0127773, 0.0130034, 0.0132327", \
                  "0.0123946, 0.0124884, 0.012636, 0.0128137, 0.0130413, 0.0132986", \
                  "0.0135922, 0.0136549, 0.0137651, 0.0139105, 0.0141233, 0.0143881");
        }
        fall_power (energy_grid) {
          values ("0.0205737, 0.0207015, 0.0208796, 0.0210412, 0.0211879, 0.0213186", \
                  "0.0203911, 0.0205177, 0.0206972, 0.0208633, 0.0210186, 0.0211522", \
                  "0.0201309, 0.0202453, 0.0204147, 0.0205837, 0.0207596, 0.020919", \
                  "0.0198523, 0.0199569, 0.0201173, 0.0202967, 0.0205154, 0.0207438", \
                  "0.0200221, 0.0201042, 0.0202424, 0.0204029, 0.020621, 0.0209056", \
                  "0.0212904, 0.0213417, 0.0214391, 0.0215723, 0.0217728, 0.0220549");
        }
      }
      internal_power () {
        related_pin : "KI";
        rise_power (energy_grid) {
          values ("0.00690389, 0.00704531, 0.00723186, 0.00738651, 0.00747473, 0.00749366", \
                  "0.00664682, 0.00678401, 0.00697216, 0.00713612, 0.00724532, 0.00727544", \
                  "0.0063231, 0.00644314, 0.00660663, 0.00676552, 0.0069083, 0.00699325", \
                  "0.00581196, 0.00592333, 0.00608582, 0.00626579, 0.00647408, 0.00666364", \
                  "0.00574462, 0.00584102, 0.00598089, 0.00615389, 0.00636275, 0.0065766", \
                  "0.00670368, 0.0067752, 0.00689211, 0.00704141, 0.00725124, 0.00750321");
        }
        fall_power (energy_grid) {
          values ("0.0273467, 0.0274681, 0.0276115, 0.0277036, 0.027734, 0.0277441", \
                  "0.0271409, 0.0272595, 0.0274102, 0.0275187, 0.0275654, 0.0275802", \
                  "0.0269009, 0.0270033, 0.0271455, 0.0272668, 0.027354, 0.0274069", \
                  "0.0264882, 0.0265893, 0.0267421, 0.0269028, 0.02708, 0.027236", \
                  "0.0265205, 0.0266057, 0.0267414, 0.0268979, 0.0270781, 0.0273131", \
                  "0.0275213, 0.0275835, 0.0276891, 0.0278264, 0.0280255, 0.0282823");
        }
      }
    }
    pin (Q1) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      state_function : "IQ1";
      timing () {
        related_pin : "D1";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.129175, 0.135363, 0.147078, 0.165529, 0.20091, 0.270093", \
                  "0.135981, 0.142161, 0.15387, 0.172354, 0.207776, 0.276957", \
                  "0.154215, 0.160343, 0.171999, 0.190436, 0.225909, 0.295254", \
                  "0.19984, 0.205967, 0.21759, 0.236074, 0.271644, 0.341257", \
                  "0.28562, 0.292072, 0.304059, 0.322752, 0.35848, 0.428188", \
                  "0.41105, 0.418694, 0.432234, 0.452136, 0.488289, 0.557673");
        }
        rise_transition (delay_grid) {
          values ("0.0527019, 0.0591009, 0.0726905, 0.0962598, 0.144607, 0.242901", \
                  "0.052674, 0.0590692, 0.0726472, 0.0962248, 0.14457, 0.242793", \
                  "0.0526995, 0.0591113, 0.0726845, 0.0961717, 0.144544, 0.242723", \
                  "0.0533767, 0.0596104, 0.0730509, 0.0963825, 0.144612, 0.242713", \
                  "0.0613152, 0.0665871, 0.0786191, 0.100474, 0.146955, 0.243912", \
                  "0.0795926, 0.0836805, 0.093407, 0.111806, 0.154076, 0.247279");
        }
        cell_fall (delay_grid) {
          values ("0.137129, 0.143678, 0.155852, 0.174644, 0.209942, 0.278064", \
                  "0.142879, 0.149417, 0.161594, 0.180401, 0.215704, 0.283822", \
                  "0.159555, 0.166033, 0.178146, 0.196949, 0.232353, 0.300576", \
                  "0.201092, 0.207581, 0.219722, 0.238617, 0.274225, 0.34273", \
                  "0.272479, 0.279272, 0.29187, 0.31124, 0.347353, 0.416497", \
                  "0.365881, 0.373631, 0.387536, 0.408005, 0.444717, 0.513608");
        }
        fall_transition (delay_grid) {
          values ("0.0553399, 0.0610105, 0.0732304, 0.0944204, 0.138064, 0.227376", \
                  "0.0552999, 0.0609604, 0.0731506, 0.0944028, 0.138001, 0.227392", \
                  "0.0553589, 0.0610153, 0.0732325, 0.0943952, 0.138061, 0.227282", \
                  "0.0563847, 0.0618929, 0.0738836, 0.0948343, 0.138178, 0.227304", \
                  "0.0649669, 0.069687, 0.0805253, 0.100229, 0.14209, 0.22974", \
                  "0.08271, 0.0863332, 0.0951456, 0.112002, 0.150031, 0.23419");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.134685, 0.140895, 0.1526, 0.170878, 0.205806, 0.274363", \
                  "0.141327, 0.147508, 0.159209, 0.177551, 0.212599, 0.281173", \
                  "0.15812, 0.164233, 0.17582, 0.194141, 0.229354, 0.298156", \
                  "0.198226, 0.204357, 0.215978, 0.234418, 0.269929, 0.339248", \
                  "0.277226, 0.283742, 0.295822, 0.31464, 0.350374, 0.419767", \
                  "0.399637, 0.407164, 0.420641, 0.440714, 0.477348, 0.547131");
        }
        rise_transition (delay_grid) {
          values ("0.0526819, 0.0590638, 0.0726342, 0.096183, 0.144603, 0.242814", \
                  "0.0526444, 0.0590368, 0.0726094, 0.0962183, 0.144526, 0.242829", \
                  "0.0527108, 0.0590908, 0.0726622, 0.0962434, 0.144558, 0.242749", \
                  "0.0535778, 0.0598212, 0.0731571, 0.0965027, 0.144688, 0.242863", \
                  "0.0595492, 0.065206, 0.0776029, 0.0996965, 0.146292, 0.243353", \
                  "0.0746744, 0.0793665, 0.0899286, 0.10961, 0.153107, 0.246816");
        }
        cell_fall (delay_grid) {
          values ("0.139384, 0.145877, 0.157898, 0.176391, 0.211161, 0.278679", \
                  "0.145902, 0.152399, 0.164463, 0.183016, 0.217861, 0.285397", \
                  "0.16091, 0.167349, 0.179367, 0.197975, 0.232991, 0.300683", \
                  "0.195073, 0.201556, 0.213693, 0.232518, 0.267925, 0.336072", \
                  "0.256271, 0.263181, 0.275962, 0.295521, 0.331729, 0.40054", \
                  "0.340306, 0.348123, 0.362323, 0.383193, 0.420748, 0.490369");
        }
        fall_transition (delay_grid) {
          values ("0.0553291, 0.0610142, 0.0732394, 0.0944768, 0.138109, 0.227437", \
                  "0.0553124, 0.0609831, 0.0732346, 0.0944374, 0.138117, 0.227376", \
                  "0.055395, 0.0610706, 0.0732967, 0.0945043, 0.138096, 0.227381", \
                  "0.0568336, 0.0622561, 0.0741309, 0.0950278, 0.138413, 0.227433", \
                  "0.0635223, 0.0685314, 0.0797261, 0.0996773, 0.141498, 0.229486", \
                  "0.0782222, 0.0823517, 0.0922097, 0.110227, 0.149488, 0.234035");
        }
      }
      internal_power () {
        related_pin : "D1";
        rise_power (energy_grid) {
          values ("0.0131579, 0.0132953, 0.0134856, 0.0136708, 0.013842, 0.0139733", \
                  "0.0129898, 0.0131249, 0.0133167, 0.013509, 0.0136917, 0.0138285", \
                  "0.0126938, 0.012818, 0.0129952, 0.0131844, 0.0133851, 0.0135546", \
                  "0.0123299, 0.0124431, 0.0126099, 0.012798, 0.0130246, 0.0132539", \
                  "0.0124142, 0.0125081, 0.0126558, 0.0128338, 0.0130616, 0.0133194", \
                  "0.0136113, 0.013674, 0.0137843, 0.01393, 0.0141429, 0.0144077");
        }
        fall_power (energy_grid) {
          values ("0.0206241, 0.0207512, 0.0209283, 0.0210896, 0.021237, 0.0213673", \
                  "0.0204408, 0.020567, 0.0207455, 0.020913, 0.0210666, 0.0212023", \
                  "0.0201794, 0.0202949, 0.0204631, 0.0206319, 0.0208083, 0.0209683", \
                  "0.0199007, 0.0200053, 0.0201657, 0.0203453, 0.020563, 0.0207921", \
                  "0.0200686, 0.0201508, 0.0202895, 0.0204509, 0.0206706, 0.0209537", \
                  "0.0213374, 0.0213878, 0.0214854, 0.0216196, 0.0218206, 0.0221027");
        }
      }
      internal_power () {
        related_pin : "KI";
        rise_power (energy_grid) {
          values ("0.00703597, 0.00717675, 0.00736658, 0.00751954, 0.0076051, 0.00762574", \
                  "0.00677833, 0.0069159, 0.00710344, 0.00726838, 0.00737707, 0.0074105", \
                  "0.00645285, 0.00657225, 0.0067367, 0.00689715, 0.0070412, 0.00712497", \
                  "0.00593677, 0.00604768, 0.00621195, 0.00639339, 0.00660311, 0.00679415", \
                  "0.00586222, 0.00595944, 0.00610304, 0.00627573, 0.00648813, 0.00670263", \
                  "0.00680592, 0.00688036, 0.00699989, 0.00715086, 0.00736393, 0.0076213");
        }
        fall_power (energy_grid) {
          values ("0.0273968, 0.0275186, 0.0276615, 0.0277523, 0.0277846, 0.0277929", \
                  "0.0271909, 0.0273095, 0.0274607, 0.0275681, 0.0276153, 0.02763", \
                  "0.0269497, 0.0270533, 0.0271957, 0.027316, 0.0274047, 0.0274564", \
                  "0.0265376, 0.0266377, 0.0267917, 0.0269539, 0.027132, 0.0272854", \
                  "0.0265691, 0.0266528, 0.0267893, 0.026943, 0.0271286, 0.0273641", \
                  "0.0275675, 0.0276312, 0.0277381, 0.0278739, 0.0280738, 0.0283311");
        }
      }
    }
    pin (KO) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      state_function : "!(IQ0 | IQ1)";
      timing () {
        related_pin : "D0";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.174526, 0.189788, 0.218679, 0.264787, 0.354395, 0.531102", \
                  "0.180275, 0.195513, 0.224406, 0.270518, 0.360145, 0.536858", \
                  "0.196951, 0.212137, 0.24097, 0.287095, 0.376792, 0.553592", \
                  "0.238578, 0.253742, 0.282573, 0.32876, 0.41867, 0.595766", \
                  "0.31124, 0.326607, 0.355665, 0.402051, 0.492197, 0.669698", \
                  "0.407279, 0.4235, 0.453456, 0.50031, 0.590377, 0.767327");
        }
        rise_transition (delay_grid) {
          values ("0.0237102, 0.0315312, 0.0472301, 0.0736933, 0.126755, 0.233068", \
                  "0.0237049, 0.0314763, 0.0472326, 0.0736587, 0.126749, 0.233127", \
                  "0.0236617, 0.0315222, 0.0472246, 0.0736883, 0.126764, 0.23319", \
                  "0.0237468, 0.0314885, 0.0472629, 0.0736622, 0.126736, 0.233165", \
                  "0.0244961, 0.0321476, 0.0477106, 0.0739392, 0.126888, 0.233222", \
                  "0.0262098, 0.0335101, 0.0485736, 0.074544, 0.127133, 0.233394");
        }
        cell_fall (delay_grid) {
          values ("0.173518, 0.189762, 0.221048, 0.271633, 0.370825, 0.567309", \
                  "0.180313, 0.196544, 0.227831, 0.278427, 0.377656, 0.574159", \
                  "0.198546, 0.214729, 0.245948, 0.296508, 0.395823, 0.592443", \
                  "0.244215, 0.260373, 0.291545, 0.342113, 0.441545, 0.638444", \
                  "0.331424, 0.347625, 0.378778, 0.429239, 0.528614, 0.725559", \
                  "0.460884, 0.477793, 0.509557, 0.560225, 0.65915, 0.855376");
        }
        fall_transition (delay_grid) {
          values ("0.0265105, 0.0344212, 0.050267, 0.0765535, 0.129303, 0.234931", \
                  "0.0265072, 0.0343979, 0.0502628, 0.07662, 0.12931, 0.234882", \
                  "0.0265021, 0.0344163, 0.0502435, 0.076598, 0.129339, 0.234981", \
                  "0.0264993, 0.0344022, 0.0502793, 0.0766016, 0.129405, 0.23494", \
                  "0.0270466, 0.0348044, 0.0504415, 0.0767522, 0.129433, 0.234931", \
                  "0.0286164, 0.0360434, 0.0512491, 0.0771498, 0.129532, 0.235024");
        }
      }
      timing () {
        related_pin : "D1";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.174787, 0.190039, 0.218927, 0.265038, 0.354646, 0.531347", \
                  "0.180534, 0.195771, 0.224659, 0.270775, 0.360398, 0.537111", \
                  "0.197209, 0.212386, 0.241214, 0.287327, 0.377043, 0.553847", \
                  "0.238825, 0.253992, 0.282822, 0.329008, 0.418916, 0.596001", \
                  "0.311494, 0.326864, 0.355923, 0.402313, 0.492455, 0.66994", \
                  "0.407595, 0.423796, 0.453731, 0.500573, 0.590633, 0.767594");
        }
        rise_transition (delay_grid) {
          values ("0.0237442, 0.0314954, 0.0473327, 0.0737259, 0.126791, 0.233163", \
                  "0.023732, 0.0315525, 0.0473318, 0.073714, 0.12679, 0.233134", \
                  "0.0237372, 0.0314946, 0.0473316, 0.0737047, 0.126794, 0.233218", \
                  "0.0237562, 0.0315379, 0.0472845, 0.0737087, 0.126791, 0.233199", \
                  "0.0245306, 0.0321836, 0.0477171, 0.0739681, 0.126936, 0.23323", \
                  "0.0262816, 0.033534, 0.048684, 0.0745778, 0.127165, 0.233424");
        }
        cell_fall (delay_grid) {
          values ("0.173792, 0.190025, 0.221322, 0.271909, 0.371107, 0.567596", \
                  "0.180584, 0.196816, 0.228104, 0.278714, 0.377934, 0.57444", \
                  "0.198816, 0.214991, 0.246221, 0.296783, 0.396101, 0.592725", \
                  "0.244479, 0.26064, 0.291812, 0.342386, 0.441818, 0.638723", \
                  "0.331699, 0.3479, 0.379052, 0.429511, 0.528888, 0.725834", \
                  "0.46121, 0.478108, 0.509859, 0.560517, 0.659434, 0.855662");
        }
        fall_transition (delay_grid) {
          values ("0.026553, 0.0344688, 0.0503139, 0.076612, 0.129363, 0.234942", \
                  "0.0265501, 0.0344383, 0.0503108, 0.0766808, 0.129357, 0.234943", \
                  "0.0265451, 0.0344667, 0.0502908, 0.0766425, 0.129391, 0.234982", \
                  "0.0265732, 0.0344643, 0.0503104, 0.0766574, 0.129367, 0.234983", \
                  "0.0270927, 0.0348484, 0.0504812, 0.0768002, 0.129493, 0.234979", \
                  "0.0286562, 0.0360862, 0.0512946, 0.0771973, 0.129593, 0.23502");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.183546, 0.200043, 0.231165, 0.280801, 0.377479, 0.56871", \
                  "0.190083, 0.20657, 0.237728, 0.287442, 0.384189, 0.575448", \
                  "0.205136, 0.221551, 0.252664, 0.30242, 0.399328, 0.590731", \
                  "0.239444, 0.255846, 0.287031, 0.336986, 0.434276, 0.626149", \
                  "0.302336, 0.31912, 0.350771, 0.401194, 0.498862, 0.691186", \
                  "0.38912, 0.406641, 0.439275, 0.490476, 0.58891, 0.781679");
        }
        rise_transition (delay_grid) {
          values ("0.0227256, 0.0307846, 0.0468909, 0.0736405, 0.127386, 0.235233", \
                  "0.0227302, 0.0307637, 0.0468761, 0.073628, 0.127478, 0.235321", \
                  "0.022717, 0.0307969, 0.046875, 0.0736453, 0.127443, 0.235218", \
                  "0.0228028, 0.0307914, 0.0468709, 0.0736507, 0.1274, 0.235263", \
                  "0.0233257, 0.031231, 0.0472037, 0.0737229, 0.127276, 0.235189", \
                  "0.0243834, 0.0322242, 0.0478744, 0.0743246, 0.127866, 0.235506");
        }
        cell_fall (delay_grid) {
          values ("0.179295, 0.195559, 0.226837, 0.277262, 0.376079, 0.57212", \
                  "0.18592, 0.202166, 0.233437, 0.283914, 0.382817, 0.578878", \
                  "0.202714, 0.218879, 0.250043, 0.300505, 0.399547, 0.595851", \
                  "0.242876, 0.25904, 0.290217, 0.340789, 0.440174, 0.636952", \
                  "0.323323, 0.33969, 0.371042, 0.421729, 0.521027, 0.718005", \
                  "0.448891, 0.465911, 0.497992, 0.549143, 0.64874, 0.845495");
        }
        fall_transition (delay_grid) {
          values ("0.026535, 0.0344292, 0.0502597, 0.0766298, 0.129409, 0.234865", \
                  "0.0265416, 0.03443, 0.0502571, 0.0766107, 0.129406, 0.23488", \
                  "0.0265368, 0.0344384, 0.0503068, 0.0766005, 0.129361, 0.234879", \
                  "0.0265739, 0.034489, 0.0503198, 0.0765977, 0.129284, 0.23503", \
                  "0.0269705, 0.034773, 0.0503941, 0.0764829, 0.129266, 0.234703", \
                  "0.028309, 0.0358828, 0.0512101, 0.0771323, 0.129497, 0.235061");
        }
      }
    }
  }
}
