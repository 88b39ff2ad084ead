/* drs_ss: written by drschar (make lib) from the netlists that signoff extract writes; do not edit */
/* corner ss: process ss, 1.08 V, 125 C, res wcs, cap wcs */
library (drs_ss) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss;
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
    cell_leakage_power : 572.6;
    leakage_power () {
      when : "!A & !B & !IQ";
      value : 397.592;
    }
    leakage_power () {
      when : "A & !B & !IQ";
      value : 484.219;
    }
    leakage_power () {
      when : "!A & B & !IQ";
      value : 493.576;
    }
    leakage_power () {
      when : "A & B & IQ";
      value : 463.567;
    }
    leakage_power () {
      when : "!A & B & IQ";
      value : 848.643;
    }
    leakage_power () {
      when : "A & !B & IQ";
      value : 748.004;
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
      capacitance : 0.00360255;
      rise_capacitance : 0.0036001;
      fall_capacitance : 0.003605;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00128917, -0.00133239, -0.00136692, -0.00138996, -0.00140707, -0.00141975");
        }
        fall_power (energy_slew) {
          values ("0.00235708, 0.0023497, 0.00234803, 0.00234735, 0.00234533, 0.00234407");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00341086;
      rise_capacitance : 0.00341202;
      fall_capacitance : 0.00340971;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00146511, -0.00153211, -0.00158025, -0.00161183, -0.00163584, -0.00165309");
        }
        fall_power (energy_slew) {
          values ("0.00199325, 0.0019958, 0.00199646, 0.00199568, 0.00199586, 0.00199678");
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
          values ("0.158577, 0.171162, 0.193507, 0.227264, 0.291072, 0.415634", \
                  "0.165358, 0.17789, 0.200196, 0.233969, 0.29782, 0.422376", \
                  "0.183838, 0.196279, 0.218407, 0.252107, 0.315995, 0.440658", \
                  "0.231241, 0.243472, 0.265341, 0.2989, 0.362905, 0.488023", \
                  "0.334155, 0.34708, 0.369494, 0.403341, 0.467506, 0.592548", \
                  "0.488369, 0.504276, 0.529603, 0.564782, 0.628903, 0.753627");
        }
        rise_transition (delay_grid) {
          values ("0.0486038, 0.0604811, 0.085127, 0.127436, 0.213956, 0.390124", \
                  "0.0485608, 0.0604152, 0.085063, 0.127294, 0.213864, 0.390144", \
                  "0.0485293, 0.0604623, 0.0850987, 0.127342, 0.213795, 0.39011", \
                  "0.0487493, 0.0606845, 0.0851372, 0.12739, 0.213737, 0.389947", \
                  "0.0570919, 0.0674132, 0.0899263, 0.130389, 0.215673, 0.389989", \
                  "0.08084, 0.0891295, 0.107142, 0.142336, 0.222057, 0.393004");
        }
        cell_fall (delay_grid) {
          values ("0.176087, 0.189266, 0.211804, 0.244452, 0.30406, 0.418366", \
                  "0.181874, 0.195007, 0.217523, 0.250169, 0.309775, 0.424098", \
                  "0.198865, 0.211858, 0.234184, 0.266792, 0.326404, 0.440844", \
                  "0.243657, 0.256444, 0.278575, 0.31117, 0.37098, 0.485683", \
                  "0.34001, 0.353451, 0.37634, 0.409651, 0.4702, 0.585076", \
                  "0.475537, 0.491313, 0.516735, 0.551703, 0.612999, 0.728435");
        }
        fall_transition (delay_grid) {
          values ("0.0529324, 0.0635073, 0.0847188, 0.120644, 0.194082, 0.344457", \
                  "0.052876, 0.0634598, 0.0846885, 0.120551, 0.193974, 0.344377", \
                  "0.0528442, 0.0634442, 0.0847013, 0.120478, 0.19397, 0.343984", \
                  "0.0530415, 0.063696, 0.0848542, 0.120609, 0.193949, 0.34392", \
                  "0.0616043, 0.0712008, 0.0910176, 0.125154, 0.196659, 0.344965", \
                  "0.084669, 0.0925944, 0.109029, 0.139034, 0.205928, 0.35103");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.151541, 0.164069, 0.186276, 0.219949, 0.283838, 0.40863", \
                  "0.16006, 0.172584, 0.194782, 0.22846, 0.292326, 0.417074", \
                  "0.180088, 0.192538, 0.21465, 0.248294, 0.312108, 0.436969", \
                  "0.226425, 0.238728, 0.260671, 0.294277, 0.358247, 0.483368", \
                  "0.324717, 0.337721, 0.360318, 0.394173, 0.458167, 0.583223", \
                  "0.479246, 0.494729, 0.520025, 0.555785, 0.620547, 0.745571");
        }
        rise_transition (delay_grid) {
          values ("0.0485701, 0.060492, 0.0851043, 0.127284, 0.21395, 0.390199", \
                  "0.0484806, 0.0604323, 0.0850693, 0.127364, 0.213952, 0.390091", \
                  "0.0485258, 0.0604499, 0.0849559, 0.127392, 0.213717, 0.390045", \
                  "0.0486988, 0.0606258, 0.0850587, 0.127306, 0.213711, 0.38956", \
                  "0.0551823, 0.0661252, 0.0892187, 0.129832, 0.215182, 0.389614", \
                  "0.0739502, 0.0833378, 0.103485, 0.140315, 0.221219, 0.392565");
        }
        cell_fall (delay_grid) {
          values ("0.173853, 0.186933, 0.209378, 0.242043, 0.30173, 0.416355", \
                  "0.181829, 0.194904, 0.217337, 0.249994, 0.309659, 0.424246", \
                  "0.199981, 0.212987, 0.235328, 0.267984, 0.327714, 0.442278", \
                  "0.240795, 0.253684, 0.275952, 0.308593, 0.368464, 0.483256", \
                  "0.325318, 0.338875, 0.361941, 0.395352, 0.45583, 0.570874", \
                  "0.450154, 0.465873, 0.491609, 0.52732, 0.589644, 0.705507");
        }
        fall_transition (delay_grid) {
          values ("0.0528668, 0.0634806, 0.0847064, 0.120552, 0.19407, 0.344143", \
                  "0.0528372, 0.0634387, 0.0846461, 0.120486, 0.19396, 0.344047", \
                  "0.052833, 0.0634207, 0.0846539, 0.120483, 0.193956, 0.344104", \
                  "0.0529914, 0.0635985, 0.0848045, 0.120611, 0.19398, 0.343909", \
                  "0.0596524, 0.0696425, 0.0898251, 0.124098, 0.195878, 0.344767", \
                  "0.0776304, 0.0867627, 0.105168, 0.136993, 0.204933, 0.349986");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_grid) {
          values ("0.00479634, 0.00491446, 0.00507522, 0.00521797, 0.00531463, 0.00535551", \
                  "0.00470285, 0.00481775, 0.00497654, 0.00512158, 0.00522655, 0.00527014", \
                  "0.00454707, 0.00465241, 0.00479835, 0.00492933, 0.00504599, 0.00510524", \
                  "0.00432544, 0.00440608, 0.00452116, 0.00464048, 0.00476952, 0.00487149", \
                  "0.00418541, 0.00425049, 0.00434225, 0.00445007, 0.00457843, 0.00471549", \
                  "0.00451437, 0.00455241, 0.0046165, 0.00470859, 0.00483493, 0.00496716");
        }
        fall_power (energy_grid) {
          values ("0.00941388, 0.00953921, 0.00970331, 0.00983797, 0.009938, 0.00999346", \
                  "0.00931893, 0.00944389, 0.00960801, 0.00974647, 0.0098485, 0.00990592", \
                  "0.00917998, 0.00929484, 0.0094459, 0.00958098, 0.00969096, 0.00975651", \
                  "0.00901896, 0.00910925, 0.00923355, 0.00936187, 0.00949181, 0.00959244", \
                  "0.0089478, 0.00901458, 0.00911689, 0.00923805, 0.00938577, 0.00952935", \
                  "0.00930802, 0.00934953, 0.00941991, 0.00951502, 0.00964784, 0.00980078");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_grid) {
          values ("0.00441872, 0.004529, 0.0046816, 0.00481561, 0.00492622, 0.00499595", \
                  "0.00433931, 0.00444961, 0.00460322, 0.00474006, 0.0048488, 0.00492002", \
                  "0.00426474, 0.00436966, 0.00451191, 0.00464642, 0.00476047, 0.00483857", \
                  "0.00415337, 0.0042405, 0.00436462, 0.00449397, 0.00462045, 0.00472339", \
                  "0.00405118, 0.00412277, 0.00422384, 0.00433105, 0.00446662, 0.00460157", \
                  "0.00426321, 0.00430667, 0.00438326, 0.00447807, 0.00461629, 0.00474823");
        }
        fall_power (energy_grid) {
          values ("0.00927976, 0.00940098, 0.00956115, 0.00970315, 0.00982315, 0.00990634", \
                  "0.00920689, 0.00932826, 0.0094888, 0.00963204, 0.00975336, 0.00983678", \
                  "0.00913987, 0.00925663, 0.00941131, 0.00955214, 0.00967629, 0.00976395", \
                  "0.00904393, 0.00914452, 0.00928309, 0.00942148, 0.00955938, 0.0096682", \
                  "0.00891055, 0.00898693, 0.009103, 0.00923461, 0.0093907, 0.00953863", \
                  "0.00908107, 0.0091328, 0.00921545, 0.00932115, 0.00946404, 0.00962432");
        }
      }
    }
  }
  cell (drs_nclbit_1) {
    area : 52.6176;
    cell_leakage_power : 2448.91;
    leakage_power () {
      when : "!D0 & !D1 & !KI & !IQ0 & !IQ1";
      value : 1936.41;
    }
    leakage_power () {
      when : "D0 & !D1 & !KI & !IQ0 & !IQ1";
      value : 2021.17;
    }
    leakage_power () {
      when : "!D0 & D1 & !KI & !IQ0 & !IQ1";
      value : 2021.17;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & !IQ0 & !IQ1";
      value : 2124.65;
    }
    leakage_power () {
      when : "D0 & !D1 & KI & IQ0 & !IQ1";
      value : 2553.99;
    }
    leakage_power () {
      when : "!D0 & D1 & KI & !IQ0 & IQ1";
      value : 2553.99;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & IQ0 & !IQ1";
      value : 3030.89;
    }
    leakage_power () {
      when : "D0 & !D1 & !KI & IQ0 & !IQ1";
      value : 2812.1;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & !IQ0 & IQ1";
      value : 3030.89;
    }
    leakage_power () {
      when : "!D0 & D1 & !KI & !IQ0 & IQ1";
      value : 2812.1;
    }
    leakage_power () {
      when : "!D0 & D1 & KI & IQ0 & IQ1";
      value : 2153.86;
    }
    leakage_power () {
      when : "D0 & !D1 & KI & IQ0 & IQ1";
      value : 2153.86;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & IQ0 & IQ1";
      value : 2630.77;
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
      capacitance : 0.00405567;
      rise_capacitance : 0.00412069;
      fall_capacitance : 0.00399064;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00131381, -0.00135898, -0.001404, -0.00143497, -0.00145687, -0.00147306");
        }
        fall_power (energy_slew) {
          values ("0.0026879, 0.00268031, 0.00267796, 0.00267789, 0.00267783, 0.00267691");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00405563;
      rise_capacitance : 0.00412069;
      fall_capacitance : 0.00399058;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00131458, -0.00135897, -0.001404, -0.0014349, -0.00145674, -0.00147285");
        }
        fall_power (energy_slew) {
          values ("0.00268811, 0.00268029, 0.00267781, 0.00267784, 0.00267745, 0.00267696");
        }
      }
    }
    pin (KI) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0151007;
      rise_capacitance : 0.015187;
      fall_capacitance : 0.0150145;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00829843, -0.00843939, -0.00855735, -0.00863911, -0.00869692, -0.00873717");
        }
        fall_power (energy_slew) {
          values ("0.00999754, 0.00996322, 0.00995221, 0.0099454, 0.00994513, 0.0099473");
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
          values ("0.195608, 0.210424, 0.234407, 0.268102, 0.324797, 0.426634", \
                  "0.202713, 0.217511, 0.2415, 0.275171, 0.33184, 0.433699", \
                  "0.221099, 0.235879, 0.259834, 0.293498, 0.350134, 0.451988", \
                  "0.268273, 0.283024, 0.306906, 0.340458, 0.397021, 0.49886", \
                  "0.387208, 0.403025, 0.427876, 0.461826, 0.518294, 0.619985", \
                  "0.579116, 0.600643, 0.633309, 0.674337, 0.734011, 0.835729");
        }
        rise_transition (delay_grid) {
          values ("0.0471086, 0.058011, 0.0792704, 0.111865, 0.176123, 0.310595", \
                  "0.0469466, 0.0579672, 0.0792408, 0.111826, 0.176072, 0.31055", \
                  "0.0469876, 0.0578663, 0.0791747, 0.111833, 0.175989, 0.3105", \
                  "0.0469268, 0.0579288, 0.0791414, 0.111767, 0.17601, 0.310466", \
                  "0.053303, 0.063451, 0.0830977, 0.113924, 0.176383, 0.310543", \
                  "0.0781722, 0.0898521, 0.109697, 0.135238, 0.188273, 0.313464");
        }
        cell_fall (delay_grid) {
          values ("0.187998, 0.204081, 0.230977, 0.26926, 0.333075, 0.447414", \
                  "0.1945, 0.21058, 0.237447, 0.275718, 0.339533, 0.453852", \
                  "0.212016, 0.228067, 0.254915, 0.293128, 0.356935, 0.471247", \
                  "0.257101, 0.273094, 0.299833, 0.337929, 0.401653, 0.515976", \
                  "0.361745, 0.379062, 0.407231, 0.446208, 0.509819, 0.624015", \
                  "0.509561, 0.531975, 0.566879, 0.611666, 0.677694, 0.792145");
        }
        fall_transition (delay_grid) {
          values ("0.0489408, 0.0619146, 0.0859691, 0.121316, 0.188802, 0.329976", \
                  "0.0489077, 0.0618344, 0.085945, 0.121276, 0.188754, 0.330261", \
                  "0.0488754, 0.0618489, 0.0859047, 0.121288, 0.188722, 0.33018", \
                  "0.0488264, 0.0618124, 0.085932, 0.121252, 0.18866, 0.330181", \
                  "0.0565053, 0.0689652, 0.0916377, 0.124746, 0.189722, 0.330207", \
                  "0.0804166, 0.0939818, 0.116005, 0.143737, 0.200269, 0.333607");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.212514, 0.227309, 0.251271, 0.284864, 0.341548, 0.44301", \
                  "0.219005, 0.233789, 0.257728, 0.291309, 0.348005, 0.44946", \
                  "0.236311, 0.251075, 0.274983, 0.308529, 0.365203, 0.466712", \
                  "0.280602, 0.295311, 0.319104, 0.352535, 0.409067, 0.510631", \
                  "0.389015, 0.404631, 0.4294, 0.46326, 0.519669, 0.621233", \
                  "0.576624, 0.596329, 0.626606, 0.665921, 0.725416, 0.827249");
        }
        rise_transition (delay_grid) {
          values ("0.047025, 0.0578278, 0.0790588, 0.11194, 0.176076, 0.310621", \
                  "0.0469264, 0.0578762, 0.0790274, 0.111896, 0.176073, 0.310566", \
                  "0.0469727, 0.0578098, 0.0788699, 0.111859, 0.176061, 0.310575", \
                  "0.0468474, 0.0577746, 0.0789822, 0.111861, 0.176024, 0.31056", \
                  "0.0520261, 0.0623974, 0.0824153, 0.113676, 0.176195, 0.310263", \
                  "0.0696635, 0.0812024, 0.10162, 0.129673, 0.185578, 0.312762");
        }
        cell_fall (delay_grid) {
          values ("0.197808, 0.21399, 0.24109, 0.279399, 0.342497, 0.456026", \
                  "0.205244, 0.221418, 0.248492, 0.286818, 0.34995, 0.46348", \
                  "0.222449, 0.238608, 0.265627, 0.303903, 0.367056, 0.480651", \
                  "0.262838, 0.278864, 0.305711, 0.343786, 0.406891, 0.520577", \
                  "0.352368, 0.369735, 0.398208, 0.437418, 0.500447, 0.614193", \
                  "0.487788, 0.508931, 0.542595, 0.586474, 0.652395, 0.766983");
        }
        fall_transition (delay_grid) {
          values ("0.0490678, 0.0621648, 0.0862999, 0.121254, 0.188348, 0.33003", \
                  "0.0490464, 0.0621078, 0.0862615, 0.121178, 0.188251, 0.32966", \
                  "0.0490279, 0.062051, 0.0862465, 0.121177, 0.188271, 0.329627", \
                  "0.0489863, 0.0621088, 0.0862385, 0.121117, 0.188063, 0.32977", \
                  "0.0554145, 0.0684981, 0.091736, 0.124427, 0.188886, 0.329549", \
                  "0.072533, 0.0869632, 0.109927, 0.139431, 0.198636, 0.33327");
        }
      }
      internal_power () {
        related_pin : "D0";
        rise_power (energy_grid) {
          values ("0.0116228, 0.0116506, 0.0117114, 0.0117545, 0.0145404, 0.0146539", \
                  "0.0139392, 0.0115739, 0.0116349, 0.0116778, 0.0144637, 0.0145805", \
                  "0.0137779, 0.0114135, 0.0114729, 0.0115159, 0.014298, 0.0144169", \
                  "0.0135445, 0.0111814, 0.0112344, 0.0112686, 0.0140409, 0.0141598", \
                  "0.0133566, 0.0109838, 0.0110108, 0.0110263, 0.0110442, 0.0138835", \
                  "0.0113583, 0.0113334, 0.0113217, 0.011306, 0.01396, 0.0140709");
        }
        fall_power (energy_grid) {
          values ("0.0194445, 0.0195072, 0.019598, 0.0197261, 0.0198773, 0.0200003", \
                  "0.0193789, 0.0194414, 0.0195326, 0.0196609, 0.019812, 0.0199446", \
                  "0.0192504, 0.0193136, 0.0194026, 0.0195283, 0.0196788, 0.0198035", \
                  "0.0190704, 0.0191269, 0.0192064, 0.0193202, 0.0194652, 0.0195947", \
                  "0.0189572, 0.0189904, 0.019042, 0.0191342, 0.0192635, 0.0193972", \
                  "0.0193794, 0.0193721, 0.0193767, 0.0194405, 0.0195323, 0.0196444");
        }
      }
      internal_power () {
        related_pin : "KI";
        rise_power (energy_grid) {
          values ("0.00806114, 0.00814574, 0.00828741, 0.00844232, 0.00859327, 0.00873876", \
                  "0.00785689, 0.00794068, 0.00808336, 0.00823683, 0.00839044, 0.00853551", \
                  "0.0076086, 0.00769309, 0.00783292, 0.00798431, 0.00813365, 0.00827902", \
                  "0.00728775, 0.00736806, 0.00749717, 0.00763353, 0.00777081, 0.00791639", \
                  "0.00673185, 0.00679348, 0.00689866, 0.00702685, 0.00717643, 0.00733576", \
                  "0.00678587, 0.00681676, 0.00688796, 0.00697276, 0.00709291, 0.00722324");
        }
        fall_power (energy_grid) {
          values ("0.0421735, 0.0423175, 0.042529, 0.0427623, 0.0429888, 0.0258125", \
                  "0.0419522, 0.0420917, 0.0423038, 0.0425407, 0.0427747, 0.0429295", \
                  "0.0416674, 0.0418062, 0.0420074, 0.0422363, 0.0424808, 0.0426464", \
                  "0.0411768, 0.0412966, 0.0414635, 0.0416628, 0.0419088, 0.0421077", \
                  "0.0402211, 0.0403149, 0.0404558, 0.0406405, 0.0409017, 0.0411637", \
                  "0.0246074, 0.0403518, 0.0404206, 0.0405527, 0.0246433, 0.0246859");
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
          values ("0.195599, 0.210397, 0.234405, 0.268098, 0.324834, 0.426664", \
                  "0.202705, 0.217504, 0.241484, 0.275145, 0.331856, 0.433735", \
                  "0.221089, 0.235868, 0.25983, 0.293463, 0.35015, 0.452022", \
                  "0.268264, 0.282996, 0.306893, 0.340418, 0.397036, 0.498895", \
                  "0.387202, 0.403009, 0.427872, 0.461813, 0.518276, 0.620017", \
                  "0.579081, 0.600644, 0.633203, 0.674408, 0.73405, 0.835786");
        }
        rise_transition (delay_grid) {
          values ("0.0470394, 0.0579997, 0.0792615, 0.111942, 0.17617, 0.31061", \
                  "0.0469462, 0.0579619, 0.0791793, 0.111891, 0.176122, 0.310612", \
                  "0.0469808, 0.0578631, 0.0791736, 0.111814, 0.176056, 0.310621", \
                  "0.0469243, 0.0579288, 0.0791305, 0.111814, 0.176056, 0.310534", \
                  "0.0533341, 0.0634633, 0.0830598, 0.113928, 0.176583, 0.310575", \
                  "0.0780034, 0.0900454, 0.109734, 0.135198, 0.187799, 0.313522");
        }
        cell_fall (delay_grid) {
          values ("0.187987, 0.204068, 0.23096, 0.269243, 0.333096, 0.447443", \
                  "0.19449, 0.21055, 0.237434, 0.275705, 0.339557, 0.453897", \
                  "0.212, 0.22804, 0.254868, 0.29312, 0.356946, 0.47125", \
                  "0.257091, 0.273079, 0.299813, 0.337921, 0.401667, 0.516022", \
                  "0.361711, 0.379041, 0.40721, 0.446192, 0.50984, 0.62407", \
                  "0.509534, 0.531978, 0.566842, 0.611563, 0.677817, 0.792207");
        }
        fall_transition (delay_grid) {
          values ("0.0489373, 0.0618739, 0.0859666, 0.121355, 0.188867, 0.330253", \
                  "0.0489016, 0.0618475, 0.0859302, 0.121299, 0.188813, 0.330185", \
                  "0.0488537, 0.0618169, 0.0859147, 0.121299, 0.188735, 0.330282", \
                  "0.048823, 0.0618426, 0.0859232, 0.12127, 0.188722, 0.330227", \
                  "0.0565018, 0.0689463, 0.0916521, 0.124802, 0.18989, 0.330132", \
                  "0.080262, 0.0939663, 0.116027, 0.143805, 0.200297, 0.333593");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.212498, 0.227303, 0.251251, 0.284848, 0.341564, 0.44303", \
                  "0.218994, 0.233765, 0.257708, 0.291292, 0.348012, 0.449493", \
                  "0.236261, 0.251036, 0.274934, 0.308473, 0.365186, 0.466716", \
                  "0.280576, 0.29527, 0.319056, 0.352458, 0.409055, 0.51063", \
                  "0.389153, 0.404741, 0.429521, 0.463372, 0.519773, 0.621368", \
                  "0.576942, 0.596611, 0.626886, 0.666208, 0.725713, 0.827588");
        }
        rise_transition (delay_grid) {
          values ("0.0469857, 0.0578474, 0.0790141, 0.111964, 0.176215, 0.310719", \
                  "0.0469354, 0.0578502, 0.079026, 0.111907, 0.1761, 0.310619", \
                  "0.0469391, 0.0578509, 0.078897, 0.111933, 0.176097, 0.31063", \
                  "0.0469159, 0.0577824, 0.0790121, 0.111886, 0.176077, 0.310532", \
                  "0.051917, 0.0623979, 0.0824071, 0.113692, 0.176281, 0.310432", \
                  "0.0696281, 0.0810826, 0.101545, 0.129709, 0.185704, 0.312812");
        }
        cell_fall (delay_grid) {
          values ("0.19771, 0.21382, 0.240737, 0.279039, 0.342381, 0.456069", \
                  "0.205129, 0.221218, 0.248121, 0.286417, 0.349813, 0.463509", \
                  "0.222281, 0.238353, 0.26521, 0.30339, 0.366868, 0.480632", \
                  "0.262527, 0.278496, 0.305164, 0.343231, 0.406558, 0.52043", \
                  "0.352203, 0.369432, 0.397727, 0.436916, 0.500324, 0.614207", \
                  "0.487738, 0.508806, 0.542198, 0.586137, 0.652413, 0.767042");
        }
        fall_transition (delay_grid) {
          values ("0.0489023, 0.0618689, 0.0862729, 0.121257, 0.188725, 0.330114", \
                  "0.0488768, 0.0618576, 0.0859169, 0.121186, 0.188774, 0.330072", \
                  "0.0488493, 0.0618578, 0.0858606, 0.121197, 0.188743, 0.329976", \
                  "0.0487973, 0.0618403, 0.0859013, 0.121115, 0.188576, 0.329872", \
                  "0.0552948, 0.0681907, 0.0914782, 0.12458, 0.189582, 0.32981", \
                  "0.0724811, 0.0864255, 0.109645, 0.139765, 0.198825, 0.333415");
        }
      }
      internal_power () {
        related_pin : "D1";
        rise_power (energy_grid) {
          values ("0.0140345, 0.011669, 0.0117284, 0.0117731, 0.0145617, 0.0146745", \
                  "0.0139582, 0.0115917, 0.0116526, 0.0116961, 0.0144834, 0.0146005", \
                  "0.013797, 0.0114312, 0.0114908, 0.0115324, 0.0143176, 0.0144362", \
                  "0.0135633, 0.0111989, 0.0112523, 0.0112856, 0.0140602, 0.0141794", \
                  "0.0109929, 0.0110013, 0.0110283, 0.0110454, 0.0137815, 0.0139029", \
                  "0.0113751, 0.0113508, 0.0113383, 0.0113233, 0.0113172, 0.01409");
        }
        fall_power (energy_grid) {
          values ("0.0194807, 0.0195424, 0.0196338, 0.0197623, 0.0199133, 0.0200334", \
                  "0.0194148, 0.0194765, 0.0195679, 0.019697, 0.0198481, 0.0199796", \
                  "0.0192861, 0.0193489, 0.0194387, 0.0195645, 0.019714, 0.0198387", \
                  "0.0191062, 0.0191632, 0.0192419, 0.0193564, 0.019501, 0.0196306", \
                  "0.0189915, 0.0190255, 0.0190769, 0.0191682, 0.0192991, 0.0194347", \
                  "0.0194138, 0.0194063, 0.0194111, 0.0194742, 0.0195685, 0.0196751");
        }
      }
      internal_power () {
        related_pin : "KI";
        rise_power (energy_grid) {
          values ("0.00818679, 0.00827161, 0.00841695, 0.00856889, 0.00872469, 0.00886989", \
                  "0.0079844, 0.00806822, 0.00821106, 0.00836534, 0.00852054, 0.00866554", \
                  "0.00773505, 0.00782019, 0.00796137, 0.0081112, 0.00826236, 0.00840774", \
                  "0.00741153, 0.00749225, 0.00762236, 0.00775735, 0.00789735, 0.00804348", \
                  "0.006849, 0.00691202, 0.00701776, 0.00714479, 0.00729536, 0.00745397", \
                  "0.0068983, 0.00692883, 0.007003, 0.00708713, 0.00720849, 0.00733861");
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
          values ("0.31745, 0.326327, 0.342837, 0.370138, 0.423437, 0.528981", \
                  "0.323915, 0.332786, 0.349292, 0.376604, 0.42991, 0.535502", \
                  "0.341299, 0.350173, 0.366686, 0.393985, 0.447283, 0.552909", \
                  "0.385727, 0.394592, 0.411139, 0.438447, 0.491744, 0.597347", \
                  "0.493709, 0.502244, 0.518517, 0.545658, 0.598814, 0.704324", \
                  "0.663747, 0.670747, 0.68528, 0.711146, 0.763178, 0.868");
        }
        rise_transition (delay_grid) {
          values ("0.0393835, 0.0491704, 0.0683197, 0.101267, 0.171076, 0.315226", \
                  "0.0393835, 0.0491567, 0.0683162, 0.101255, 0.171082, 0.315484", \
                  "0.0393665, 0.0491562, 0.0683123, 0.101227, 0.17106, 0.314863", \
                  "0.039399, 0.0491902, 0.0683087, 0.101261, 0.171061, 0.315086", \
                  "0.0396901, 0.049468, 0.0684514, 0.10129, 0.171135, 0.314958", \
                  "0.0420984, 0.0517576, 0.0699788, 0.10221, 0.171369, 0.314841");
        }
        cell_fall (delay_grid) {
          values ("0.334681, 0.344415, 0.362378, 0.391476, 0.448808, 0.56207", \
                  "0.341754, 0.35148, 0.369434, 0.398551, 0.455861, 0.569145", \
                  "0.360028, 0.369765, 0.387732, 0.416823, 0.474162, 0.587422", \
                  "0.406773, 0.416521, 0.434467, 0.463567, 0.520888, 0.634154", \
                  "0.527757, 0.537263, 0.554976, 0.583963, 0.6412, 0.754436", \
                  "0.746397, 0.754405, 0.770041, 0.797517, 0.853557, 0.96616");
        }
        fall_transition (delay_grid) {
          values ("0.0456984, 0.0563327, 0.0769261, 0.111502, 0.184092, 0.33433", \
                  "0.0457192, 0.0563223, 0.0769236, 0.111458, 0.184031, 0.334333", \
                  "0.0456913, 0.0563259, 0.0769204, 0.111545, 0.184098, 0.334337", \
                  "0.0456911, 0.0563723, 0.0768868, 0.11154, 0.18408, 0.334332", \
                  "0.0458306, 0.0564559, 0.0769969, 0.111472, 0.184105, 0.3341", \
                  "0.0479032, 0.0583982, 0.0783633, 0.112328, 0.184291, 0.333969");
        }
      }
      timing () {
        related_pin : "D1";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.317886, 0.326774, 0.343296, 0.370589, 0.423897, 0.529457", \
                  "0.324344, 0.33323, 0.349757, 0.377064, 0.430358, 0.535982", \
                  "0.341735, 0.350605, 0.367112, 0.394448, 0.447762, 0.553325", \
                  "0.386157, 0.395046, 0.411589, 0.438913, 0.492195, 0.597807", \
                  "0.494137, 0.50269, 0.51897, 0.546096, 0.599251, 0.704782", \
                  "0.664219, 0.671235, 0.68577, 0.711552, 0.763744, 0.868442");
        }
        rise_transition (delay_grid) {
          values ("0.0394076, 0.0492422, 0.0683661, 0.101321, 0.171075, 0.315302", \
                  "0.0394285, 0.0492209, 0.0683665, 0.101296, 0.171059, 0.31543", \
                  "0.0394216, 0.0492421, 0.0683637, 0.101308, 0.171049, 0.314972", \
                  "0.0394061, 0.0492522, 0.0683575, 0.101295, 0.17106, 0.315079", \
                  "0.0397229, 0.0495294, 0.0684901, 0.101395, 0.171115, 0.315108", \
                  "0.0421892, 0.0517924, 0.0700326, 0.10226, 0.171402, 0.314797");
        }
        cell_fall (delay_grid) {
          values ("0.335102, 0.34486, 0.362842, 0.391947, 0.449323, 0.562526", \
                  "0.342174, 0.351923, 0.369897, 0.399011, 0.456335, 0.569623", \
                  "0.360458, 0.370207, 0.388195, 0.417305, 0.474636, 0.58792", \
                  "0.407197, 0.416967, 0.434928, 0.464046, 0.521359, 0.634631", \
                  "0.528181, 0.537683, 0.555436, 0.584428, 0.641668, 0.754904", \
                  "0.746863, 0.754889, 0.770545, 0.798029, 0.854062, 0.966665");
        }
        fall_transition (delay_grid) {
          values ("0.045761, 0.056395, 0.0769918, 0.111567, 0.18408, 0.334359", \
                  "0.0457739, 0.0563898, 0.0769912, 0.111599, 0.184082, 0.334347", \
                  "0.045748, 0.0563849, 0.0769869, 0.111525, 0.184135, 0.334271", \
                  "0.0457542, 0.0564228, 0.0769426, 0.111482, 0.184116, 0.334344", \
                  "0.0458824, 0.0565448, 0.0770679, 0.111531, 0.184153, 0.334051", \
                  "0.0479411, 0.0584673, 0.0784273, 0.112379, 0.184333, 0.334104");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.33869, 0.347796, 0.364305, 0.391533, 0.445315, 0.551718", \
                  "0.346098, 0.355197, 0.371704, 0.398953, 0.452748, 0.559116", \
                  "0.363116, 0.372204, 0.388694, 0.41594, 0.469693, 0.576092", \
                  "0.402124, 0.411211, 0.427757, 0.455013, 0.508801, 0.614944", \
                  "0.493246, 0.502169, 0.518654, 0.545928, 0.599725, 0.705982", \
                  "0.646865, 0.654798, 0.670075, 0.69649, 0.749528, 0.855316");
        }
        rise_transition (delay_grid) {
          values ("0.0374148, 0.0475887, 0.0672406, 0.10033, 0.170253, 0.313989", \
                  "0.0374201, 0.0476504, 0.0672189, 0.100317, 0.170206, 0.3144", \
                  "0.0374169, 0.0475685, 0.0672092, 0.100297, 0.170245, 0.313942", \
                  "0.0374377, 0.0475958, 0.0672594, 0.100316, 0.170248, 0.314545", \
                  "0.037645, 0.0477707, 0.0672992, 0.100308, 0.170236, 0.314503", \
                  "0.0391053, 0.0491113, 0.0683514, 0.100916, 0.170465, 0.313715");
        }
        cell_fall (delay_grid) {
          values ("0.351965, 0.361737, 0.379756, 0.408912, 0.466439, 0.580444", \
                  "0.358408, 0.368165, 0.386194, 0.415349, 0.472872, 0.586872", \
                  "0.375592, 0.385354, 0.403351, 0.432503, 0.489992, 0.603909", \
                  "0.419147, 0.428894, 0.446902, 0.476038, 0.533493, 0.647277", \
                  "0.527869, 0.537424, 0.555363, 0.584559, 0.642098, 0.755885", \
                  "0.735264, 0.74382, 0.760414, 0.788594, 0.845224, 0.95811");
        }
        fall_transition (delay_grid) {
          values ("0.0457998, 0.0563904, 0.0769376, 0.111594, 0.184054, 0.334357", \
                  "0.0457957, 0.0563899, 0.0769826, 0.111492, 0.184136, 0.33422", \
                  "0.0457926, 0.056384, 0.076985, 0.111486, 0.184131, 0.334357", \
                  "0.0458091, 0.0563953, 0.0769806, 0.1116, 0.184103, 0.334357", \
                  "0.0459828, 0.0565583, 0.0770385, 0.111491, 0.184064, 0.334129", \
                  "0.047368, 0.0578939, 0.0779572, 0.111995, 0.184073, 0.333709");
        }
      }
    }
  }
}
