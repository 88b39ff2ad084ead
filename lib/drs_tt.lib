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
      capacitance : 0.00372977;
      rise_capacitance : 0.00372599;
      fall_capacitance : 0.00373355;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.001639, -0.00170095, -0.00174028, -0.00176543, -0.00178461, -0.00179761");
        }
        fall_power (energy_slew) {
          values ("0.00301892, 0.00301316, 0.00301162, 0.00301046, 0.00300902, 0.00300685");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00355646;
      rise_capacitance : 0.00355659;
      fall_capacitance : 0.00355633;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00191849, -0.00200705, -0.00206194, -0.00209701, -0.00212308, -0.00214226");
        }
        fall_power (energy_slew) {
          values ("0.00255678, 0.00256008, 0.00255884, 0.00255752, 0.00255798, 0.00255835");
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
          values ("0.0971736, 0.105238, 0.119585, 0.14126, 0.18207, 0.261686", \
                  "0.103955, 0.111984, 0.126252, 0.147909, 0.188762, 0.268359", \
                  "0.122509, 0.130383, 0.144451, 0.166028, 0.206955, 0.286728", \
                  "0.166069, 0.174097, 0.188146, 0.209646, 0.250641, 0.330677", \
                  "0.240004, 0.248936, 0.263838, 0.285667, 0.326635, 0.406682", \
                  "0.343346, 0.35489, 0.372974, 0.396833, 0.438206, 0.51755");
        }
        rise_transition (delay_grid) {
          values ("0.0308728, 0.0385587, 0.0544716, 0.081883, 0.137762, 0.251766", \
                  "0.0308156, 0.0385525, 0.0544288, 0.0818442, 0.137889, 0.251814", \
                  "0.0308394, 0.0385551, 0.0544452, 0.0818416, 0.137969, 0.251557", \
                  "0.0329244, 0.0401944, 0.0554616, 0.082262, 0.137902, 0.251761", \
                  "0.0429156, 0.0487771, 0.061885, 0.0865732, 0.14047, 0.252863", \
                  "0.0608727, 0.0664693, 0.0775488, 0.0982022, 0.146621, 0.255297");
        }
        cell_fall (delay_grid) {
          values ("0.111501, 0.119682, 0.133567, 0.153448, 0.189253, 0.25738", \
                  "0.117191, 0.125309, 0.139113, 0.158982, 0.194791, 0.262865", \
                  "0.134123, 0.142117, 0.155778, 0.17559, 0.211451, 0.279632", \
                  "0.175776, 0.183764, 0.19744, 0.21731, 0.253364, 0.32182", \
                  "0.244366, 0.253262, 0.267918, 0.288618, 0.325356, 0.394476", \
                  "0.334163, 0.345158, 0.362601, 0.385451, 0.423389, 0.492213");
        }
        fall_transition (delay_grid) {
          values ("0.0331087, 0.0394437, 0.0521162, 0.0734718, 0.117084, 0.206592", \
                  "0.0330576, 0.039427, 0.0520622, 0.0734193, 0.117098, 0.206623", \
                  "0.0330871, 0.0394617, 0.0521594, 0.0734786, 0.116987, 0.206537", \
                  "0.0349794, 0.0410073, 0.0531722, 0.074083, 0.117398, 0.206606", \
                  "0.0450444, 0.0502038, 0.060999, 0.0803207, 0.121688, 0.208968", \
                  "0.0622648, 0.0673542, 0.0768331, 0.0932888, 0.130281, 0.21381");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.0930505, 0.101065, 0.115317, 0.136924, 0.17777, 0.257516", \
                  "0.100831, 0.108828, 0.12306, 0.14465, 0.185518, 0.265224", \
                  "0.119076, 0.126994, 0.141115, 0.162678, 0.203601, 0.283419", \
                  "0.158968, 0.166966, 0.181092, 0.202625, 0.243599, 0.323626", \
                  "0.22898, 0.237904, 0.253016, 0.275147, 0.316269, 0.396229", \
                  "0.331204, 0.342393, 0.360258, 0.384351, 0.426508, 0.506411");
        }
        rise_transition (delay_grid) {
          values ("0.030842, 0.0385227, 0.0544025, 0.0817974, 0.137724, 0.251822", \
                  "0.0307979, 0.0385095, 0.0543416, 0.0818206, 0.137954, 0.251768", \
                  "0.0308255, 0.0385792, 0.054421, 0.0818243, 0.137981, 0.251555", \
                  "0.0324748, 0.0398534, 0.0551979, 0.0822347, 0.13801, 0.251329", \
                  "0.0403838, 0.0468899, 0.0609392, 0.0860478, 0.140165, 0.252424", \
                  "0.0560094, 0.0620506, 0.074347, 0.0964085, 0.14617, 0.255077");
        }
        cell_fall (delay_grid) {
          values ("0.110021, 0.11813, 0.131942, 0.151815, 0.187682, 0.255869", \
                  "0.117113, 0.125203, 0.138977, 0.158847, 0.194715, 0.262911", \
                  "0.133001, 0.141027, 0.154737, 0.174588, 0.210507, 0.278784", \
                  "0.167597, 0.175711, 0.189494, 0.209458, 0.245579, 0.314065", \
                  "0.22661, 0.235577, 0.250509, 0.271523, 0.308557, 0.377525", \
                  "0.30778, 0.318622, 0.336021, 0.359282, 0.398221, 0.468038");
        }
        fall_transition (delay_grid) {
          values ("0.0330611, 0.0394056, 0.0520672, 0.0734438, 0.117105, 0.206627", \
                  "0.0330577, 0.0394033, 0.0520556, 0.0733667, 0.117057, 0.206525", \
                  "0.0330642, 0.0394511, 0.052096, 0.0734291, 0.117022, 0.20641", \
                  "0.0346241, 0.040739, 0.0530623, 0.0740446, 0.11737, 0.206631", \
                  "0.0421768, 0.0479844, 0.05963, 0.0794934, 0.121095, 0.20831", \
                  "0.0565427, 0.0621502, 0.0727689, 0.0908634, 0.12946, 0.213418");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_grid) {
          values ("0.00585303, 0.00600353, 0.00621676, 0.00640567, 0.00653188, 0.00657148", \
                  "0.00568376, 0.00582762, 0.0060323, 0.00621506, 0.00635867, 0.00640282", \
                  "0.00543361, 0.00555303, 0.00571955, 0.00588194, 0.00604021, 0.00612116", \
                  "0.0051504, 0.00524153, 0.00537665, 0.0055272, 0.00569489, 0.00583531", \
                  "0.00533534, 0.00539266, 0.00548946, 0.00561909, 0.00576643, 0.0058899", \
                  "0.00655815, 0.00657012, 0.00661031, 0.00668143, 0.00680327, 0.00696658");
        }
        fall_power (energy_grid) {
          values ("0.011796, 0.0119584, 0.0121749, 0.0123598, 0.0124969, 0.0125758", \
                  "0.0116222, 0.0117791, 0.0119892, 0.0121735, 0.012316, 0.0123983", \
                  "0.0114253, 0.0115585, 0.0117391, 0.0119129, 0.01207, 0.0121759", \
                  "0.0112675, 0.0113693, 0.01152, 0.0116887, 0.011878, 0.0120432", \
                  "0.0115556, 0.0116208, 0.0117275, 0.0118667, 0.0120507, 0.0122433", \
                  "0.0128351, 0.0128535, 0.0129048, 0.0129986, 0.013149, 0.0133398");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_grid) {
          values ("0.00534499, 0.0054885, 0.00568758, 0.00586458, 0.00600446, 0.00607881", \
                  "0.00523482, 0.00537568, 0.00557137, 0.00574908, 0.00589513, 0.00596724", \
                  "0.00511704, 0.00524063, 0.00541631, 0.00558644, 0.00574325, 0.00583493", \
                  "0.0049509, 0.00505241, 0.00519814, 0.00535037, 0.00551672, 0.00565439", \
                  "0.00507034, 0.00513548, 0.00524486, 0.00538456, 0.00554457, 0.0056749", \
                  "0.00608856, 0.00611158, 0.00616671, 0.00625304, 0.0063862, 0.00655792");
        }
        fall_power (energy_grid) {
          values ("0.0116411, 0.0117981, 0.0120081, 0.0121989, 0.012361, 0.0124721", \
                  "0.0115436, 0.0116977, 0.0119051, 0.0120951, 0.0122583, 0.0123724", \
                  "0.0114439, 0.0115856, 0.0117766, 0.0119625, 0.012134, 0.0122613", \
                  "0.0112826, 0.0113977, 0.011566, 0.011751, 0.0119508, 0.0121226", \
                  "0.011374, 0.0114529, 0.0115773, 0.0117316, 0.0119293, 0.0121287", \
                  "0.0123845, 0.0124213, 0.0124943, 0.0126064, 0.0127741, 0.0129775");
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
      capacitance : 0.00453431;
      rise_capacitance : 0.0045758;
      fall_capacitance : 0.00449281;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00199067, -0.00208323, -0.00214987, -0.002192, -0.00222363, -0.00224583");
        }
        fall_power (energy_slew) {
          values ("0.00365874, 0.00365904, 0.00365764, 0.00365815, 0.00366165, 0.00366597");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00453435;
      rise_capacitance : 0.00457593;
      fall_capacitance : 0.00449277;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00199082, -0.00208316, -0.0021502, -0.0021921, -0.00222334, -0.00224523");
        }
        fall_power (energy_slew) {
          values ("0.00365874, 0.00365908, 0.00365837, 0.00365839, 0.00366172, 0.00366673");
        }
      }
    }
    pin (KI) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0126711;
      rise_capacitance : 0.0126399;
      fall_capacitance : 0.0127023;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00806493, -0.00820837, -0.00830146, -0.00835917, -0.00839961, -0.00842893");
        }
        fall_power (energy_slew) {
          values ("0.00977865, 0.00972176, 0.00970528, 0.00969773, 0.00969461, 0.00968806");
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
          values ("0.140252, 0.146568, 0.158511, 0.177237, 0.212844, 0.282128", \
                  "0.146735, 0.153043, 0.164987, 0.183723, 0.219356, 0.288672", \
                  "0.164701, 0.170983, 0.182812, 0.201509, 0.23722, 0.306629", \
                  "0.210322, 0.216561, 0.228371, 0.24705, 0.282852, 0.352608", \
                  "0.299148, 0.305702, 0.317855, 0.336763, 0.372693, 0.442517", \
                  "0.4297, 0.437457, 0.451256, 0.471455, 0.507874, 0.577234");
        }
        rise_transition (delay_grid) {
          values ("0.0557757, 0.0621094, 0.0755924, 0.0989628, 0.14704, 0.245057", \
                  "0.0557493, 0.0620989, 0.0755578, 0.0988787, 0.146996, 0.244965", \
                  "0.0557844, 0.0621117, 0.0755789, 0.0988979, 0.146973, 0.24497", \
                  "0.0563536, 0.0625862, 0.0759358, 0.0990624, 0.14696, 0.245005", \
                  "0.0648812, 0.0701013, 0.0819295, 0.103486, 0.149753, 0.2463", \
                  "0.0854632, 0.0893535, 0.098674, 0.116652, 0.158123, 0.250376");
        }
        cell_fall (delay_grid) {
          values ("0.149534, 0.156314, 0.168871, 0.188121, 0.223933, 0.292434", \
                  "0.155319, 0.162081, 0.174626, 0.193889, 0.229721, 0.298247", \
                  "0.171985, 0.178682, 0.191167, 0.210416, 0.246301, 0.3149", \
                  "0.214127, 0.220801, 0.233284, 0.252588, 0.288671, 0.357567", \
                  "0.290413, 0.297395, 0.310299, 0.330062, 0.366719, 0.436315", \
                  "0.39133, 0.39929, 0.413556, 0.434534, 0.47188, 0.541345");
        }
        fall_transition (delay_grid) {
          values ("0.0591068, 0.0646899, 0.0768004, 0.0978449, 0.141186, 0.230256", \
                  "0.0590748, 0.0646471, 0.0767208, 0.0977726, 0.141188, 0.230061", \
                  "0.0591163, 0.0646946, 0.076803, 0.0977828, 0.141185, 0.230088", \
                  "0.0598457, 0.0653269, 0.0773097, 0.0981273, 0.141262, 0.230069", \
                  "0.0688364, 0.0735002, 0.084252, 0.103748, 0.145454, 0.232467", \
                  "0.0883122, 0.0917627, 0.100374, 0.117038, 0.154584, 0.238028");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.143677, 0.150005, 0.161932, 0.180497, 0.215684, 0.284317", \
                  "0.150268, 0.156586, 0.168513, 0.187127, 0.222398, 0.291131", \
                  "0.167003, 0.173248, 0.185053, 0.2036, 0.239006, 0.307942", \
                  "0.207451, 0.21367, 0.225452, 0.244089, 0.279762, 0.349187", \
                  "0.28859, 0.295204, 0.307486, 0.326543, 0.362572, 0.432289", \
                  "0.415364, 0.422935, 0.436623, 0.457033, 0.493971, 0.563918");
        }
        rise_transition (delay_grid) {
          values ("0.0557312, 0.0620697, 0.0755284, 0.0989003, 0.147007, 0.245081", \
                  "0.0557348, 0.0620554, 0.075536, 0.0989021, 0.147008, 0.244978", \
                  "0.0557786, 0.0621167, 0.0755497, 0.0989189, 0.146998, 0.245014", \
                  "0.0565209, 0.0627315, 0.0760185, 0.0991385, 0.147104, 0.245032", \
                  "0.0631853, 0.0687544, 0.0810231, 0.102887, 0.149402, 0.24603", \
                  "0.0797828, 0.0842619, 0.0946991, 0.114033, 0.156992, 0.250061");
        }
        cell_fall (delay_grid) {
          values ("0.154277, 0.161035, 0.173491, 0.1925, 0.227811, 0.295678", \
                  "0.160512, 0.167255, 0.179737, 0.198809, 0.234207, 0.302111", \
                  "0.17523, 0.181898, 0.1943, 0.213381, 0.248915, 0.31697", \
                  "0.209765, 0.216426, 0.228873, 0.248103, 0.283988, 0.352511", \
                  "0.27399, 0.281089, 0.294214, 0.314223, 0.351044, 0.42053", \
                  "0.364146, 0.372116, 0.386598, 0.408026, 0.446216, 0.516552");
        }
        fall_transition (delay_grid) {
          values ("0.0590919, 0.0646806, 0.0767979, 0.0978506, 0.141243, 0.230276", \
                  "0.0590781, 0.0646611, 0.0767665, 0.0978094, 0.141198, 0.230214", \
                  "0.0591368, 0.0647362, 0.0768548, 0.097832, 0.141204, 0.230055", \
                  "0.0601342, 0.0656135, 0.0775264, 0.0983517, 0.141408, 0.230267", \
                  "0.0674152, 0.0723989, 0.0835456, 0.10339, 0.14513, 0.232614", \
                  "0.0829786, 0.0870064, 0.0968222, 0.114829, 0.153767, 0.237763");
        }
      }
      internal_power () {
        related_pin : "D0";
        rise_power (energy_grid) {
          values ("0.0137691, 0.0139123, 0.0141195, 0.0143282, 0.0145216, 0.0146637", \
                  "0.0135647, 0.0137061, 0.0139134, 0.0141271, 0.0143316, 0.0144817", \
                  "0.0132411, 0.0133713, 0.0135608, 0.0137658, 0.013985, 0.0141662", \
                  "0.0128268, 0.012942, 0.0131153, 0.0133151, 0.0135574, 0.0138025", \
                  "0.0128263, 0.0129217, 0.0130717, 0.0132579, 0.0135007, 0.0137786", \
                  "0.0139825, 0.0140431, 0.0141489, 0.0143, 0.0145193, 0.0147987");
        }
        fall_power (energy_grid) {
          values ("0.0221709, 0.022309, 0.022506, 0.0226987, 0.0228743, 0.0230282", \
                  "0.0219935, 0.0221292, 0.0223281, 0.022522, 0.0227087, 0.0228687", \
                  "0.0217415, 0.0218646, 0.0220501, 0.0222435, 0.0224464, 0.0226302", \
                  "0.0214459, 0.0215547, 0.0217267, 0.0219249, 0.022165, 0.0224196", \
                  "0.0215474, 0.0216298, 0.0217776, 0.0219503, 0.0221996, 0.0225079", \
                  "0.0227702, 0.0228226, 0.0229214, 0.0230619, 0.0232784, 0.0235816");
        }
      }
      internal_power () {
        related_pin : "KI";
        rise_power (energy_grid) {
          values ("0.00739363, 0.00754009, 0.00774366, 0.0079214, 0.00803443, 0.00806375", \
                  "0.00713144, 0.00727485, 0.00747801, 0.00766568, 0.00779921, 0.00784678", \
                  "0.00679783, 0.00692299, 0.00710016, 0.00727803, 0.0074392, 0.00753583", \
                  "0.00627434, 0.00638781, 0.00655441, 0.00674326, 0.00696501, 0.00716789", \
                  "0.00620355, 0.0062993, 0.00644228, 0.00661949, 0.00683774, 0.00706603", \
                  "0.00717378, 0.00724169, 0.00735876, 0.00751036, 0.00772701, 0.00799307");
        }
        fall_power (energy_grid) {
          values ("0.0286143, 0.0287498, 0.028925, 0.0290586, 0.0291231, 0.0291472", \
                  "0.0283804, 0.0285138, 0.0286938, 0.0288417, 0.0289257, 0.0289586", \
                  "0.028115, 0.0282305, 0.0283945, 0.0285476, 0.0286636, 0.0287348", \
                  "0.0276696, 0.0277742, 0.0279376, 0.0281169, 0.0283185, 0.0284962", \
                  "0.0276444, 0.0277299, 0.0278759, 0.0280384, 0.0282456, 0.0285045", \
                  "0.028616, 0.0286798, 0.0287903, 0.0289351, 0.02915, 0.0294327");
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
          values ("0.140427, 0.14675, 0.158689, 0.177409, 0.213017, 0.282302", \
                  "0.146908, 0.153225, 0.165166, 0.183895, 0.219528, 0.288849", \
                  "0.164888, 0.171165, 0.183, 0.201679, 0.23739, 0.306794", \
                  "0.210507, 0.216741, 0.228543, 0.247223, 0.283014, 0.352779", \
                  "0.299347, 0.305886, 0.318032, 0.336923, 0.372859, 0.442681", \
                  "0.429953, 0.437692, 0.451466, 0.471644, 0.508049, 0.577406");
        }
        rise_transition (delay_grid) {
          values ("0.0559973, 0.0623162, 0.0757871, 0.0991648, 0.147247, 0.245255", \
                  "0.0559662, 0.0622965, 0.0757381, 0.0990371, 0.147201, 0.245148", \
                  "0.0559867, 0.0623127, 0.0757578, 0.0991026, 0.147178, 0.245187", \
                  "0.0565446, 0.0627856, 0.0761364, 0.0992352, 0.147185, 0.245262", \
                  "0.0650609, 0.0702828, 0.0821216, 0.103672, 0.149958, 0.246497", \
                  "0.0856453, 0.0895321, 0.0988502, 0.116836, 0.158316, 0.25057");
        }
        cell_fall (delay_grid) {
          values ("0.149739, 0.15651, 0.169053, 0.1883, 0.224112, 0.292615", \
                  "0.155522, 0.162277, 0.174811, 0.194077, 0.229909, 0.298422", \
                  "0.172187, 0.178876, 0.191352, 0.210605, 0.246477, 0.315079", \
                  "0.214327, 0.220991, 0.233466, 0.252762, 0.288844, 0.357743", \
                  "0.290626, 0.29759, 0.31049, 0.330257, 0.366885, 0.436496", \
                  "0.39159, 0.399537, 0.413772, 0.434728, 0.472062, 0.541518");
        }
        fall_transition (delay_grid) {
          values ("0.0593132, 0.0648827, 0.0769574, 0.0980163, 0.141369, 0.230453", \
                  "0.0592626, 0.0648462, 0.0769392, 0.0979615, 0.141292, 0.230393", \
                  "0.059317, 0.0648862, 0.0769987, 0.0980039, 0.141311, 0.2302", \
                  "0.0600421, 0.0655277, 0.0774924, 0.0983221, 0.141455, 0.230275", \
                  "0.0690251, 0.0736913, 0.0844702, 0.103982, 0.145666, 0.232652", \
                  "0.0885182, 0.0919516, 0.100601, 0.117218, 0.154779, 0.238045");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.143863, 0.15019, 0.1621, 0.180645, 0.215854, 0.284466", \
                  "0.150454, 0.156759, 0.168678, 0.18728, 0.222546, 0.291295", \
                  "0.167154, 0.173387, 0.185186, 0.203739, 0.239133, 0.308089", \
                  "0.207658, 0.213869, 0.225659, 0.244272, 0.279921, 0.349369", \
                  "0.288908, 0.295508, 0.30778, 0.326821, 0.362809, 0.432506", \
                  "0.415773, 0.423351, 0.437019, 0.457361, 0.494277, 0.564218");
        }
        rise_transition (delay_grid) {
          values ("0.0559391, 0.0622716, 0.0757597, 0.0991501, 0.147247, 0.245212", \
                  "0.0559213, 0.062268, 0.0757128, 0.0991144, 0.147173, 0.245161", \
                  "0.0559951, 0.0623059, 0.0757685, 0.0990713, 0.147195, 0.245223", \
                  "0.0567085, 0.0629152, 0.0762462, 0.0994116, 0.147298, 0.245252", \
                  "0.0633621, 0.0689672, 0.0811854, 0.103022, 0.149574, 0.24633", \
                  "0.0799302, 0.0843978, 0.0948693, 0.114206, 0.157086, 0.25032");
        }
        cell_fall (delay_grid) {
          values ("0.15448, 0.161225, 0.173676, 0.192677, 0.227989, 0.295854", \
                  "0.160712, 0.167448, 0.179919, 0.198988, 0.234383, 0.302283", \
                  "0.175433, 0.182087, 0.194485, 0.213559, 0.249086, 0.317144", \
                  "0.20996, 0.216618, 0.229055, 0.248276, 0.284165, 0.352687", \
                  "0.274202, 0.281307, 0.294408, 0.314394, 0.351218, 0.420711", \
                  "0.364438, 0.372389, 0.386825, 0.408227, 0.446414, 0.516724");
        }
        fall_transition (delay_grid) {
          values ("0.0592904, 0.0648943, 0.0770096, 0.0980371, 0.141438, 0.23049", \
                  "0.0592753, 0.0648592, 0.0769681, 0.0980486, 0.1414, 0.230423", \
                  "0.0593504, 0.0649332, 0.0770374, 0.0980338, 0.141407, 0.230335", \
                  "0.0603337, 0.0658051, 0.0776821, 0.0985601, 0.141622, 0.230391", \
                  "0.0676088, 0.0726007, 0.0837526, 0.103595, 0.145344, 0.232842", \
                  "0.0831492, 0.0871965, 0.097009, 0.114974, 0.153957, 0.238038");
        }
      }
      internal_power () {
        related_pin : "D1";
        rise_power (energy_grid) {
          values ("0.0137897, 0.0139337, 0.0141408, 0.0143494, 0.0145429, 0.0146853", \
                  "0.0135851, 0.0137274, 0.0139347, 0.0141483, 0.0143529, 0.0145033", \
                  "0.0132623, 0.0133924, 0.013582, 0.0137869, 0.0140063, 0.0141875", \
                  "0.0128471, 0.0129625, 0.0131358, 0.0133361, 0.0135778, 0.013825", \
                  "0.0128461, 0.0129414, 0.0130914, 0.013277, 0.0135212, 0.0137993", \
                  "0.0140015, 0.0140619, 0.0141682, 0.0143195, 0.0145393, 0.0148191");
        }
        fall_power (energy_grid) {
          values ("0.0222224, 0.0223601, 0.0225556, 0.0227457, 0.0229259, 0.0230809", \
                  "0.0220444, 0.02218, 0.0223776, 0.0225725, 0.0227594, 0.0229168", \
                  "0.0217919, 0.0219152, 0.0221002, 0.0222929, 0.0224963, 0.0226802", \
                  "0.0214957, 0.0216043, 0.021777, 0.0219762, 0.0222147, 0.02247", \
                  "0.0215967, 0.0216787, 0.0218279, 0.0219981, 0.0222482, 0.022558", \
                  "0.0228195, 0.0228706, 0.0229694, 0.0231081, 0.0233272, 0.023628");
        }
      }
      internal_power () {
        related_pin : "KI";
        rise_power (energy_grid) {
          values ("0.00745691, 0.00760165, 0.00780733, 0.00798326, 0.00809563, 0.00812402", \
                  "0.00719407, 0.00733572, 0.00754033, 0.00772699, 0.0078599, 0.00790941", \
                  "0.00685816, 0.00698242, 0.00716032, 0.00733768, 0.00749894, 0.00759904", \
                  "0.00633286, 0.00644656, 0.0066147, 0.00680396, 0.00702345, 0.0072307", \
                  "0.00626016, 0.00635617, 0.00650162, 0.00667863, 0.00689709, 0.00712413", \
                  "0.00722446, 0.00729277, 0.00741103, 0.0075648, 0.00778036, 0.00805009");
        }
        fall_power (energy_grid) {
          values ("0.0286646, 0.0287995, 0.0289756, 0.0291108, 0.0291741, 0.0291997", \
                  "0.0284314, 0.0285634, 0.0287437, 0.0288901, 0.0289759, 0.0290095", \
                  "0.0281645, 0.0282795, 0.0284443, 0.0285956, 0.0287134, 0.0287854", \
                  "0.0277179, 0.0278232, 0.0279867, 0.0281658, 0.0283676, 0.0285489", \
                  "0.0276936, 0.0277791, 0.0279258, 0.0280874, 0.0282952, 0.0285575", \
                  "0.0286641, 0.0287285, 0.0288399, 0.0289837, 0.0291997, 0.0294783");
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
          values ("0.188238, 0.203734, 0.233, 0.279519, 0.369559, 0.54655", \
                  "0.194016, 0.209492, 0.238747, 0.285273, 0.375333, 0.55236", \
                  "0.210683, 0.226098, 0.255286, 0.3018, 0.391911, 0.569022", \
                  "0.252881, 0.26826, 0.297431, 0.343987, 0.43428, 0.611677", \
                  "0.330478, 0.346065, 0.375444, 0.422149, 0.512789, 0.690482", \
                  "0.434321, 0.450821, 0.481156, 0.528426, 0.618921, 0.796247");
        }
        rise_transition (delay_grid) {
          values ("0.0245581, 0.0322887, 0.0480695, 0.0744097, 0.127403, 0.233899", \
                  "0.0245487, 0.032286, 0.0480292, 0.0744214, 0.127366, 0.233744", \
                  "0.0245508, 0.0323399, 0.0480558, 0.0744181, 0.127372, 0.233745", \
                  "0.0245804, 0.0323097, 0.048078, 0.0744223, 0.127379, 0.233738", \
                  "0.0253587, 0.0329739, 0.0484952, 0.0746434, 0.127565, 0.233766", \
                  "0.0273505, 0.0346064, 0.0496369, 0.0753208, 0.127813, 0.234064");
        }
        cell_fall (delay_grid) {
          values ("0.18613, 0.202484, 0.233955, 0.284742, 0.384121, 0.580708", \
                  "0.192604, 0.208947, 0.240413, 0.291225, 0.390618, 0.587226", \
                  "0.210567, 0.22687, 0.258252, 0.308999, 0.408468, 0.605187", \
                  "0.25623, 0.272469, 0.303793, 0.354524, 0.454097, 0.651098", \
                  "0.346633, 0.362912, 0.394148, 0.444723, 0.544209, 0.741103", \
                  "0.4819, 0.498894, 0.530796, 0.58146, 0.680306, 0.876306");
        }
        fall_transition (delay_grid) {
          values ("0.0272962, 0.0351861, 0.0509349, 0.0773005, 0.130033, 0.23567", \
                  "0.0273015, 0.0351736, 0.050941, 0.0772745, 0.130032, 0.235547", \
                  "0.0272985, 0.0351651, 0.0509517, 0.0772849, 0.130026, 0.235677", \
                  "0.0273304, 0.0351853, 0.0509533, 0.0772491, 0.130006, 0.235631", \
                  "0.0278935, 0.0356711, 0.0511997, 0.0774181, 0.130017, 0.235618", \
                  "0.0298339, 0.0371517, 0.0522212, 0.077994, 0.130223, 0.235601");
        }
      }
      timing () {
        related_pin : "D1";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.188501, 0.203997, 0.233252, 0.279773, 0.369819, 0.546833", \
                  "0.194278, 0.209756, 0.239, 0.285536, 0.375601, 0.552613", \
                  "0.210945, 0.226357, 0.255544, 0.302061, 0.392171, 0.569268", \
                  "0.25314, 0.268519, 0.297688, 0.344238, 0.434532, 0.611936", \
                  "0.330746, 0.346322, 0.375705, 0.422422, 0.513033, 0.690746", \
                  "0.434634, 0.451125, 0.481436, 0.528693, 0.619184, 0.796492");
        }
        rise_transition (delay_grid) {
          values ("0.0245885, 0.0323134, 0.0480498, 0.0744612, 0.127392, 0.233922", \
                  "0.0245785, 0.0323793, 0.04809, 0.0744373, 0.127403, 0.233925", \
                  "0.0245815, 0.0323706, 0.0480931, 0.0744359, 0.127388, 0.233743", \
                  "0.0246126, 0.0323897, 0.0481086, 0.0744879, 0.127396, 0.233765", \
                  "0.025389, 0.0330101, 0.0485015, 0.0746397, 0.127594, 0.233776", \
                  "0.0274367, 0.0346347, 0.0496606, 0.0753796, 0.127841, 0.233907");
        }
        cell_fall (delay_grid) {
          values ("0.186396, 0.202759, 0.234232, 0.28502, 0.384402, 0.580993", \
                  "0.192867, 0.209222, 0.240697, 0.291496, 0.3909, 0.587511", \
                  "0.21084, 0.227144, 0.258523, 0.309277, 0.40875, 0.605473", \
                  "0.256497, 0.27274, 0.304065, 0.354803, 0.454382, 0.651382", \
                  "0.346911, 0.363191, 0.394423, 0.444986, 0.544489, 0.741383", \
                  "0.482225, 0.499208, 0.531097, 0.581751, 0.680593, 0.876589");
        }
        fall_transition (delay_grid) {
          values ("0.0273505, 0.0352261, 0.0510049, 0.077345, 0.130086, 0.23571", \
                  "0.0273465, 0.0352134, 0.0510409, 0.0772893, 0.130081, 0.235592", \
                  "0.027338, 0.035213, 0.0510377, 0.0773368, 0.130077, 0.23575", \
                  "0.0273711, 0.0352343, 0.0510023, 0.0772931, 0.13006, 0.235674", \
                  "0.027934, 0.0357158, 0.051247, 0.0774299, 0.130042, 0.23566", \
                  "0.0298753, 0.0371972, 0.0522695, 0.0780426, 0.130271, 0.235649");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.200308, 0.217036, 0.24857, 0.298634, 0.395746, 0.587207", \
                  "0.206552, 0.22327, 0.254826, 0.304958, 0.402145, 0.593672", \
                  "0.22131, 0.237947, 0.269413, 0.319545, 0.416877, 0.608525", \
                  "0.255948, 0.272539, 0.304037, 0.354285, 0.45194, 0.644082", \
                  "0.322065, 0.339047, 0.371049, 0.421852, 0.519994, 0.712705", \
                  "0.415193, 0.4329, 0.465848, 0.517431, 0.616341, 0.809585");
        }
        rise_transition (delay_grid) {
          values ("0.0235822, 0.03161, 0.047687, 0.0744071, 0.128132, 0.235839", \
                  "0.0235766, 0.0316061, 0.047662, 0.0744071, 0.128144, 0.23583", \
                  "0.0235857, 0.0316655, 0.0476888, 0.074399, 0.128149, 0.235833", \
                  "0.0236112, 0.0316527, 0.0477018, 0.0743985, 0.128094, 0.235856", \
                  "0.0241931, 0.0321437, 0.0480339, 0.0743842, 0.128035, 0.235815", \
                  "0.0254766, 0.0332454, 0.0488534, 0.0752029, 0.128615, 0.236144");
        }
        cell_fall (delay_grid) {
          values ("0.189822, 0.206187, 0.237651, 0.288269, 0.387295, 0.583393", \
                  "0.196406, 0.212755, 0.244202, 0.294889, 0.393994, 0.59012", \
                  "0.213113, 0.229378, 0.260712, 0.311338, 0.410561, 0.606918", \
                  "0.253669, 0.269892, 0.301213, 0.351896, 0.451373, 0.648166", \
                  "0.336603, 0.353058, 0.384575, 0.435352, 0.534898, 0.731872", \
                  "0.466985, 0.484061, 0.516273, 0.567549, 0.667213, 0.864015");
        }
        fall_transition (delay_grid) {
          values ("0.0273268, 0.0352449, 0.051004, 0.0773262, 0.130036, 0.235479", \
                  "0.0273386, 0.0352333, 0.0510376, 0.0773228, 0.130059, 0.235503", \
                  "0.0273518, 0.0352672, 0.0510347, 0.0772798, 0.130048, 0.23559", \
                  "0.0273774, 0.0352534, 0.0510295, 0.0773281, 0.130028, 0.235512", \
                  "0.0278384, 0.0356192, 0.0512223, 0.0771079, 0.129878, 0.235255", \
                  "0.0294434, 0.0369092, 0.0521394, 0.0779844, 0.130376, 0.235756");
        }
      }
    }
  }
}
