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
    area : 45.36;
    cell_leakage_power : 1832.05;
    leakage_power () {
      when : "!D0 & !D1 & !KI & !IQ0 & !IQ1";
      value : 1067.91;
    }
    leakage_power () {
      when : "D0 & !D1 & !KI & !IQ0 & !IQ1";
      value : 1153.29;
    }
    leakage_power () {
      when : "!D0 & D1 & !KI & !IQ0 & !IQ1";
      value : 1153.29;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & !IQ0 & !IQ1";
      value : 1257.38;
    }
    leakage_power () {
      when : "D0 & !D1 & KI & IQ0 & !IQ1";
      value : 1954.44;
    }
    leakage_power () {
      when : "!D0 & D1 & KI & !IQ0 & IQ1";
      value : 1954.44;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & IQ0 & !IQ1";
      value : 2400.95;
    }
    leakage_power () {
      when : "D0 & !D1 & !KI & IQ0 & !IQ1";
      value : 2189.58;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & !IQ0 & IQ1";
      value : 2400.95;
    }
    leakage_power () {
      when : "!D0 & D1 & !KI & !IQ0 & IQ1";
      value : 2189.58;
    }
    leakage_power () {
      when : "!D0 & D1 & KI & IQ0 & IQ1";
      value : 1882.79;
    }
    leakage_power () {
      when : "D0 & !D1 & KI & IQ0 & IQ1";
      value : 1882.79;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & IQ0 & IQ1";
      value : 2329.3;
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
      capacitance : 0.00439738;
      rise_capacitance : 0.00443667;
      fall_capacitance : 0.0043581;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00157033, -0.00163015, -0.00168626, -0.00172463, -0.00175305, -0.00177343");
        }
        fall_power (energy_slew) {
          values ("0.00294964, 0.00294786, 0.00294966, 0.00295052, 0.00295356, 0.00295972");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00439744;
      rise_capacitance : 0.00443665;
      fall_capacitance : 0.00435824;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00157018, -0.00163039, -0.00168612, -0.0017249, -0.00175306, -0.00177381");
        }
        fall_power (energy_slew) {
          values ("0.00295002, 0.00294759, 0.00294992, 0.00295036, 0.00295366, 0.00296019");
        }
      }
    }
    pin (KI) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0123551;
      rise_capacitance : 0.0123256;
      fall_capacitance : 0.0123846;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00632186, -0.00642616, -0.00650712, -0.00656007, -0.00659626, -0.00662094");
        }
        fall_power (energy_slew) {
          values ("0.00775139, 0.00769246, 0.00767279, 0.00766394, 0.00765661, 0.00765191");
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
          values ("0.229577, 0.239478, 0.258143, 0.287409, 0.343052, 0.451387", \
                  "0.236078, 0.245969, 0.264666, 0.293936, 0.349658, 0.458055", \
                  "0.253933, 0.263778, 0.282425, 0.311663, 0.36742, 0.475869", \
                  "0.300421, 0.310156, 0.328661, 0.357836, 0.413725, 0.522482", \
                  "0.415193, 0.425181, 0.44384, 0.473087, 0.52895, 0.638112", \
                  "0.60365, 0.614708, 0.634679, 0.66495, 0.72131, 0.830271");
        }
        rise_transition (delay_grid) {
          values ("0.086008, 0.0959484, 0.116993, 0.15302, 0.227437, 0.378862", \
                  "0.0859553, 0.0959521, 0.116862, 0.153044, 0.227434, 0.378865", \
                  "0.0859428, 0.0959306, 0.116812, 0.153012, 0.22737, 0.378714", \
                  "0.0860547, 0.0960539, 0.117005, 0.153085, 0.227321, 0.378583", \
                  "0.0906417, 0.099972, 0.119935, 0.154935, 0.228078, 0.378883", \
                  "0.113253, 0.120507, 0.137089, 0.168191, 0.236652, 0.383432");
        }
        cell_fall (delay_grid) {
          values ("0.237869, 0.248953, 0.269564, 0.301354, 0.361018, 0.475959", \
                  "0.243844, 0.254927, 0.275571, 0.307384, 0.367063, 0.482039", \
                  "0.260776, 0.271816, 0.292407, 0.324227, 0.383989, 0.498986", \
                  "0.304929, 0.315856, 0.33635, 0.368171, 0.428088, 0.54341", \
                  "0.407773, 0.418898, 0.439777, 0.471864, 0.532098, 0.647869", \
                  "0.560603, 0.572552, 0.594409, 0.627446, 0.688547, 0.804807");
        }
        fall_transition (delay_grid) {
          values ("0.0945262, 0.104128, 0.124622, 0.160132, 0.233247, 0.382829", \
                  "0.0944674, 0.104057, 0.124576, 0.160068, 0.233072, 0.38254", \
                  "0.09444, 0.104054, 0.124561, 0.160071, 0.233102, 0.382652", \
                  "0.094628, 0.104272, 0.124742, 0.160161, 0.23309, 0.382653", \
                  "0.100299, 0.109204, 0.128714, 0.163085, 0.234629, 0.38308", \
                  "0.121916, 0.129018, 0.145614, 0.176696, 0.244445, 0.389045");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.235849, 0.245765, 0.26441, 0.293406, 0.348347, 0.455701", \
                  "0.242916, 0.252831, 0.271518, 0.300613, 0.3557, 0.463077", \
                  "0.260734, 0.27059, 0.289195, 0.318271, 0.373548, 0.481114", \
                  "0.304844, 0.31456, 0.332984, 0.362011, 0.417485, 0.525683", \
                  "0.410459, 0.420471, 0.439309, 0.468646, 0.524529, 0.63326", \
                  "0.594207, 0.605226, 0.625354, 0.655936, 0.712831, 0.821949");
        }
        rise_transition (delay_grid) {
          values ("0.0859662, 0.0959634, 0.116828, 0.153035, 0.227421, 0.378907", \
                  "0.0859099, 0.0958963, 0.116886, 0.152884, 0.227221, 0.378796", \
                  "0.0858788, 0.0958679, 0.116776, 0.152984, 0.227317, 0.378732", \
                  "0.0860933, 0.0960469, 0.117041, 0.153137, 0.227334, 0.378779", \
                  "0.0902701, 0.0997081, 0.119887, 0.155093, 0.228338, 0.37885", \
                  "0.107385, 0.115471, 0.133545, 0.165883, 0.235336, 0.382386");
        }
        cell_fall (delay_grid) {
          values ("0.245929, 0.256966, 0.277403, 0.308781, 0.367578, 0.481448", \
                  "0.253066, 0.264126, 0.284654, 0.316134, 0.375043, 0.488923", \
                  "0.269721, 0.280713, 0.301216, 0.332777, 0.391861, 0.505883", \
                  "0.308725, 0.319595, 0.339961, 0.371599, 0.431055, 0.545601", \
                  "0.396954, 0.408128, 0.429235, 0.46158, 0.521762, 0.637129", \
                  "0.536231, 0.548357, 0.570632, 0.604374, 0.666203, 0.782909");
        }
        fall_transition (delay_grid) {
          values ("0.0945032, 0.104135, 0.124667, 0.160238, 0.233234, 0.382878", \
                  "0.0944533, 0.104062, 0.124566, 0.160121, 0.2333, 0.382669", \
                  "0.094444, 0.104078, 0.124608, 0.160116, 0.233243, 0.382775", \
                  "0.0947432, 0.104347, 0.124839, 0.160281, 0.233315, 0.382748", \
                  "0.100162, 0.109291, 0.12896, 0.163417, 0.235088, 0.383174", \
                  "0.117111, 0.125152, 0.143116, 0.17537, 0.243813, 0.388665");
        }
      }
      internal_power () {
        related_pin : "D0";
        rise_power (energy_grid) {
          values ("0.0112907, 0.0114001, 0.0115569, 0.011711, 0.0118488, 0.0119319", \
                  "0.0111817, 0.0112915, 0.0114508, 0.0116095, 0.0117543, 0.0118431", \
                  "0.0109897, 0.0110943, 0.011248, 0.0114063, 0.01156, 0.0116622", \
                  "0.0107057, 0.0107967, 0.0109334, 0.0110833, 0.0112499, 0.0113942", \
                  "0.0104301, 0.0105143, 0.0106408, 0.0107891, 0.0109728, 0.0111685", \
                  "0.0106476, 0.0107161, 0.0108275, 0.0109636, 0.0111496, 0.0113559");
        }
        fall_power (energy_grid) {
          values ("0.0177125, 0.0178162, 0.0179661, 0.0181062, 0.018237, 0.0183393", \
                  "0.0176224, 0.017727, 0.0178788, 0.0180249, 0.018161, 0.0182646", \
                  "0.0174665, 0.0175679, 0.0177163, 0.0178633, 0.0180087, 0.0181251", \
                  "0.0172438, 0.0173321, 0.0174679, 0.0176126, 0.0177793, 0.0179381", \
                  "0.0170301, 0.017107, 0.0172325, 0.0173834, 0.0175767, 0.0178007", \
                  "0.017277, 0.0173361, 0.0174394, 0.0175712, 0.0177491, 0.0179709");
        }
      }
      internal_power () {
        related_pin : "KI";
        rise_power (energy_grid) {
          values ("0.00630187, 0.00641309, 0.0065663, 0.00669554, 0.00676512, 0.00675618", \
                  "0.00613371, 0.00624498, 0.00640436, 0.00654278, 0.00662684, 0.00662455", \
                  "0.00592059, 0.00602634, 0.00617579, 0.0063155, 0.00641739, 0.00644248", \
                  "0.00561382, 0.00570148, 0.00582824, 0.00596052, 0.00609144, 0.006181", \
                  "0.00522201, 0.00530458, 0.00542637, 0.00556907, 0.00574048, 0.00590777", \
                  "0.0053574, 0.00542807, 0.00553927, 0.00566823, 0.00584183, 0.00601483");
        }
        fall_power (energy_grid) {
          values ("0.0228564, 0.0229584, 0.0230911, 0.0231851, 0.0232259, 0.0232167", \
                  "0.0227005, 0.0228042, 0.0229449, 0.0230518, 0.0231018, 0.0231014", \
                  "0.0225273, 0.0226271, 0.0227627, 0.0228788, 0.0229511, 0.0229701", \
                  "0.0222693, 0.022351, 0.0224725, 0.0225962, 0.022712, 0.0227937", \
                  "0.0219235, 0.0219986, 0.0221179, 0.0222554, 0.0224276, 0.0226037", \
                  "0.022041, 0.0221047, 0.0222069, 0.0223346, 0.0225043, 0.0226778");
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
          values ("0.229878, 0.239769, 0.258422, 0.287661, 0.343323, 0.45167", \
                  "0.236377, 0.246259, 0.264947, 0.294207, 0.349928, 0.458327", \
                  "0.254231, 0.264068, 0.282704, 0.311936, 0.367691, 0.476144", \
                  "0.300717, 0.310442, 0.328931, 0.358107, 0.413992, 0.522779", \
                  "0.41549, 0.425471, 0.444111, 0.473351, 0.529208, 0.638374", \
                  "0.604, 0.615036, 0.634979, 0.66523, 0.721575, 0.830538");
        }
        rise_transition (delay_grid) {
          values ("0.0863117, 0.0962634, 0.117307, 0.153419, 0.227761, 0.379227", \
                  "0.0862648, 0.0962614, 0.117148, 0.153362, 0.22775, 0.379186", \
                  "0.0862506, 0.0962424, 0.117117, 0.153329, 0.227693, 0.379048", \
                  "0.0863653, 0.0963648, 0.117318, 0.153402, 0.227638, 0.379019", \
                  "0.0909333, 0.100211, 0.120257, 0.155276, 0.228381, 0.379209", \
                  "0.113524, 0.120779, 0.137368, 0.168489, 0.236959, 0.383759");
        }
        cell_fall (delay_grid) {
          values ("0.238204, 0.249257, 0.269866, 0.301647, 0.361308, 0.476251", \
                  "0.244184, 0.25526, 0.275882, 0.307693, 0.367355, 0.482324", \
                  "0.261124, 0.27213, 0.292693, 0.32452, 0.384273, 0.499297", \
                  "0.305271, 0.316182, 0.336638, 0.368458, 0.42837, 0.543697", \
                  "0.408091, 0.419222, 0.440074, 0.472157, 0.532364, 0.648159", \
                  "0.560977, 0.572911, 0.594735, 0.627777, 0.68886, 0.805103");
        }
        fall_transition (delay_grid) {
          values ("0.09484, 0.104468, 0.124975, 0.160506, 0.233523, 0.383166", \
                  "0.0948012, 0.104401, 0.124892, 0.160391, 0.233542, 0.382967", \
                  "0.0947747, 0.10437, 0.124874, 0.160402, 0.233431, 0.382988", \
                  "0.094998, 0.104591, 0.125054, 0.16048, 0.233526, 0.382981", \
                  "0.100601, 0.10953, 0.129049, 0.16341, 0.234903, 0.383411", \
                  "0.122133, 0.129296, 0.145909, 0.177074, 0.244842, 0.389349");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.236149, 0.24606, 0.264681, 0.293672, 0.348639, 0.455942", \
                  "0.243195, 0.253113, 0.271797, 0.300876, 0.355956, 0.463264", \
                  "0.261002, 0.270834, 0.289423, 0.318504, 0.373774, 0.481331", \
                  "0.305097, 0.314803, 0.333218, 0.362239, 0.417742, 0.525881", \
                  "0.410876, 0.420906, 0.439695, 0.469006, 0.524854, 0.633608", \
                  "0.594844, 0.605821, 0.625885, 0.65643, 0.713275, 0.822385");
        }
        rise_transition (delay_grid) {
          values ("0.0862676, 0.096275, 0.117244, 0.153311, 0.22776, 0.379195", \
                  "0.0862202, 0.0962138, 0.117182, 0.153339, 0.227529, 0.378996", \
                  "0.0862167, 0.096204, 0.117084, 0.153313, 0.227504, 0.379008", \
                  "0.0864347, 0.0963779, 0.117359, 0.153444, 0.22766, 0.379047", \
                  "0.090583, 0.10005, 0.120116, 0.15532, 0.228594, 0.379243", \
                  "0.107585, 0.115741, 0.133815, 0.166198, 0.235845, 0.38262");
        }
        cell_fall (delay_grid) {
          values ("0.246266, 0.257285, 0.277707, 0.309077, 0.367873, 0.481747", \
                  "0.253389, 0.26444, 0.284941, 0.31642, 0.375333, 0.48922", \
                  "0.270054, 0.281036, 0.301521, 0.333063, 0.392157, 0.506178", \
                  "0.309054, 0.319941, 0.340265, 0.371852, 0.431323, 0.545891", \
                  "0.397283, 0.408452, 0.429545, 0.461887, 0.522056, 0.637419", \
                  "0.536586, 0.548708, 0.57095, 0.604677, 0.666482, 0.783174");
        }
        fall_transition (delay_grid) {
          values ("0.0948355, 0.104463, 0.125001, 0.160561, 0.233642, 0.382977", \
                  "0.0947678, 0.104399, 0.124935, 0.160474, 0.233616, 0.383125", \
                  "0.0947835, 0.104416, 0.124917, 0.160443, 0.233602, 0.383115", \
                  "0.0950814, 0.104688, 0.125164, 0.160603, 0.233636, 0.383031", \
                  "0.10049, 0.109621, 0.129295, 0.163745, 0.235407, 0.383584", \
                  "0.11749, 0.125461, 0.143464, 0.175674, 0.244278, 0.388786");
        }
      }
      internal_power () {
        related_pin : "D1";
        rise_power (energy_grid) {
          values ("0.0113085, 0.0114175, 0.0115741, 0.0117278, 0.0118661, 0.0119498", \
                  "0.0111992, 0.0113088, 0.0114679, 0.0116267, 0.0117717, 0.0118605", \
                  "0.0110071, 0.0111115, 0.0112652, 0.0114235, 0.0115773, 0.0116799", \
                  "0.0107226, 0.0108136, 0.0109505, 0.0111004, 0.0112671, 0.0114106", \
                  "0.0104463, 0.0105306, 0.0106578, 0.0108058, 0.0109898, 0.0111856", \
                  "0.0106634, 0.010732, 0.0108435, 0.0109798, 0.0111658, 0.0113726");
        }
        fall_power (energy_grid) {
          values ("0.0177531, 0.0178567, 0.0180057, 0.0181457, 0.018278, 0.0183781", \
                  "0.0176643, 0.017769, 0.0179208, 0.0180658, 0.0182012, 0.0183051", \
                  "0.0175073, 0.017608, 0.0177566, 0.0179047, 0.01805, 0.0181636", \
                  "0.0172855, 0.0173732, 0.0175068, 0.0176541, 0.0178197, 0.0179791", \
                  "0.0170687, 0.0171471, 0.017273, 0.0174221, 0.0176178, 0.0178417", \
                  "0.0173163, 0.0173756, 0.0174789, 0.0176098, 0.0177905, 0.0180108");
        }
      }
      internal_power () {
        related_pin : "KI";
        rise_power (energy_grid) {
          values ("0.00635163, 0.00646256, 0.00661639, 0.00674385, 0.00681245, 0.00680784", \
                  "0.00618317, 0.00629523, 0.0064537, 0.00659223, 0.00667468, 0.00667628", \
                  "0.00597005, 0.00607445, 0.0062246, 0.00636414, 0.006468, 0.00649302", \
                  "0.00566157, 0.0057497, 0.00587606, 0.00600798, 0.00614055, 0.00622825", \
                  "0.00526893, 0.00535329, 0.00547497, 0.00561701, 0.00578804, 0.00595774", \
                  "0.00540377, 0.00547445, 0.00558508, 0.00571541, 0.00588853, 0.00606317");
        }
        fall_power (energy_grid) {
          values ("0.0228975, 0.0230012, 0.0231317, 0.0232258, 0.0232667, 0.0232614", \
                  "0.0227401, 0.0228457, 0.0229841, 0.0230938, 0.0231434, 0.0231443", \
                  "0.0225683, 0.0226672, 0.0228038, 0.0229191, 0.0229911, 0.0230111", \
                  "0.0223099, 0.0223925, 0.0225128, 0.0226352, 0.0227514, 0.0228333", \
                  "0.021963, 0.022038, 0.0221568, 0.0222985, 0.022469, 0.0226478", \
                  "0.0220795, 0.0221438, 0.0222448, 0.0223734, 0.0225427, 0.0227171");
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
          values ("0.30273, 0.32799, 0.375943, 0.452545, 0.60144, 0.894905", \
                  "0.308699, 0.333947, 0.381932, 0.458558, 0.607482, 0.900954", \
                  "0.32562, 0.350836, 0.398758, 0.475387, 0.624377, 0.917909", \
                  "0.369806, 0.394902, 0.442724, 0.519337, 0.668483, 0.962344", \
                  "0.473552, 0.498672, 0.546511, 0.623179, 0.772517, 1.06683", \
                  "0.630039, 0.655755, 0.704121, 0.780977, 0.930347, 1.22435");
        }
        rise_transition (delay_grid) {
          values ("0.0384506, 0.0506174, 0.0752659, 0.116405, 0.199254, 0.365472", \
                  "0.0384991, 0.0505972, 0.0752116, 0.116537, 0.199318, 0.365617", \
                  "0.0384381, 0.0506053, 0.075238, 0.116542, 0.199408, 0.365454", \
                  "0.0384752, 0.0506024, 0.0752459, 0.116546, 0.19926, 0.365664", \
                  "0.0387873, 0.0508348, 0.0753454, 0.116593, 0.199429, 0.365628", \
                  "0.0407947, 0.0524077, 0.07646, 0.117271, 0.199746, 0.365561");
        }
        cell_fall (delay_grid) {
          values ("0.30589, 0.332217, 0.383017, 0.465107, 0.625994, 0.944501", \
                  "0.312382, 0.338701, 0.389494, 0.47164, 0.632583, 0.951098", \
                  "0.330205, 0.356496, 0.407215, 0.489318, 0.650324, 0.968944", \
                  "0.37671, 0.402877, 0.453471, 0.535475, 0.696625, 1.01554", \
                  "0.492219, 0.518384, 0.568867, 0.650768, 0.811852, 1.13106", \
                  "0.685826, 0.712422, 0.763086, 0.844781, 1.00525, 1.3238");
        }
        fall_transition (delay_grid) {
          values ("0.0441257, 0.0570401, 0.082865, 0.125972, 0.212224, 0.384966", \
                  "0.0441163, 0.0570569, 0.0827823, 0.12581, 0.212229, 0.384899", \
                  "0.0441055, 0.0570521, 0.0828355, 0.125824, 0.212225, 0.384963", \
                  "0.044159, 0.0570721, 0.0828568, 0.125835, 0.212201, 0.384897", \
                  "0.0443333, 0.0571874, 0.082932, 0.126017, 0.212209, 0.385004", \
                  "0.0461826, 0.0586031, 0.0838095, 0.126418, 0.212384, 0.385261");
        }
      }
      timing () {
        related_pin : "D1";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.303173, 0.328413, 0.376371, 0.452966, 0.601867, 0.895283", \
                  "0.309148, 0.334402, 0.382371, 0.459007, 0.607911, 0.90138", \
                  "0.32608, 0.35127, 0.39918, 0.475818, 0.624807, 0.918305", \
                  "0.370257, 0.395344, 0.443147, 0.519772, 0.668914, 0.962781", \
                  "0.473969, 0.499107, 0.546936, 0.623601, 0.772942, 1.06727", \
                  "0.630507, 0.656216, 0.704571, 0.781441, 0.930821, 1.22478");
        }
        rise_transition (delay_grid) {
          values ("0.0385276, 0.0506747, 0.0752802, 0.116621, 0.199353, 0.365577", \
                  "0.0384837, 0.0506638, 0.0753035, 0.116461, 0.19934, 0.365681", \
                  "0.0384802, 0.050659, 0.0753302, 0.116607, 0.199447, 0.365563", \
                  "0.0385227, 0.0506602, 0.0752677, 0.116493, 0.199441, 0.365733", \
                  "0.0388927, 0.0509262, 0.0754337, 0.116645, 0.199324, 0.365701", \
                  "0.0408496, 0.0524708, 0.076513, 0.117249, 0.19977, 0.36571");
        }
        cell_fall (delay_grid) {
          values ("0.306332, 0.332668, 0.383463, 0.465561, 0.626451, 0.944959", \
                  "0.312829, 0.339149, 0.389943, 0.472093, 0.633042, 0.951561", \
                  "0.330652, 0.356943, 0.407664, 0.489771, 0.65078, 0.969404", \
                  "0.377153, 0.403321, 0.453923, 0.535926, 0.697083, 1.01602", \
                  "0.492652, 0.518824, 0.569318, 0.651206, 0.812302, 1.13152", \
                  "0.686305, 0.712893, 0.763546, 0.845238, 1.00571, 1.32426");
        }
        fall_transition (delay_grid) {
          values ("0.0442332, 0.0571166, 0.082939, 0.125887, 0.212282, 0.385215", \
                  "0.0441874, 0.0571283, 0.0828899, 0.125886, 0.212318, 0.384992", \
                  "0.0441776, 0.0571212, 0.0829127, 0.125906, 0.212301, 0.384969", \
                  "0.0442292, 0.0571476, 0.082927, 0.125919, 0.212289, 0.385147", \
                  "0.0443942, 0.0572473, 0.0829829, 0.126073, 0.212334, 0.385085", \
                  "0.0462466, 0.0586729, 0.0838888, 0.126487, 0.212457, 0.385345");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.322403, 0.34962, 0.401198, 0.483514, 0.643837, 0.960626", \
                  "0.329533, 0.356786, 0.408423, 0.490861, 0.651232, 0.968063", \
                  "0.346255, 0.37344, 0.425039, 0.507532, 0.668111, 0.985072", \
                  "0.385378, 0.412373, 0.463845, 0.546387, 0.707312, 1.0248", \
                  "0.475098, 0.50229, 0.553935, 0.63674, 0.798173, 1.11643", \
                  "0.618278, 0.646233, 0.698891, 0.782635, 0.945065, 1.26373");
        }
        rise_transition (delay_grid) {
          values ("0.0368246, 0.0493445, 0.0744758, 0.11629, 0.199988, 0.36822", \
                  "0.0368109, 0.049397, 0.0743622, 0.116298, 0.200074, 0.368185", \
                  "0.0367906, 0.0493732, 0.0743872, 0.116236, 0.200178, 0.368008", \
                  "0.0367492, 0.0493759, 0.0744267, 0.116265, 0.200031, 0.368387", \
                  "0.036937, 0.0494337, 0.0744126, 0.116291, 0.20004, 0.368031", \
                  "0.0383068, 0.0506133, 0.0754043, 0.116815, 0.200301, 0.367937");
        }
        cell_fall (delay_grid) {
          values ("0.312595, 0.338965, 0.389702, 0.471552, 0.631873, 0.949596", \
                  "0.319615, 0.345992, 0.396803, 0.478723, 0.639143, 0.956928", \
                  "0.337427, 0.363708, 0.4144, 0.496371, 0.656938, 0.974933", \
                  "0.381532, 0.407688, 0.45821, 0.540072, 0.70091, 1.01939", \
                  "0.488361, 0.514602, 0.56513, 0.647084, 0.808159, 1.12726", \
                  "0.676425, 0.703295, 0.754567, 0.837057, 0.998423, 1.31708");
        }
        fall_transition (delay_grid) {
          values ("0.0442284, 0.0571495, 0.0829348, 0.126036, 0.212233, 0.384811", \
                  "0.0441693, 0.0571173, 0.0828858, 0.125927, 0.212267, 0.384871", \
                  "0.0442172, 0.0571466, 0.082895, 0.125883, 0.21226, 0.384845", \
                  "0.0441851, 0.0571017, 0.0829322, 0.12593, 0.212245, 0.385067", \
                  "0.0443309, 0.0572049, 0.0829421, 0.125944, 0.212094, 0.384791", \
                  "0.0458951, 0.0583887, 0.0837551, 0.126425, 0.212064, 0.384781");
        }
      }
    }
  }
}
