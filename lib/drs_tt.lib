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
    area : 52.6176;
    cell_leakage_power : 499.087;
    leakage_power () {
      when : "!D0 & !D1 & !KI & !IQ0 & !IQ1";
      value : 503.201;
    }
    leakage_power () {
      when : "D0 & !D1 & !KI & !IQ0 & !IQ1";
      value : 500.76;
    }
    leakage_power () {
      when : "!D0 & D1 & !KI & !IQ0 & !IQ1";
      value : 500.761;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & !IQ0 & !IQ1";
      value : 528.809;
    }
    leakage_power () {
      when : "D0 & !D1 & KI & IQ0 & !IQ1";
      value : 497.401;
    }
    leakage_power () {
      when : "!D0 & D1 & KI & !IQ0 & IQ1";
      value : 497.401;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & IQ0 & !IQ1";
      value : 540.455;
    }
    leakage_power () {
      when : "D0 & !D1 & !KI & IQ0 & !IQ1";
      value : 550.974;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & !IQ0 & IQ1";
      value : 540.455;
    }
    leakage_power () {
      when : "!D0 & D1 & !KI & !IQ0 & IQ1";
      value : 550.974;
    }
    leakage_power () {
      when : "!D0 & D1 & KI & IQ0 & IQ1";
      value : 411.293;
    }
    leakage_power () {
      when : "D0 & !D1 & KI & IQ0 & IQ1";
      value : 411.294;
    }
    leakage_power () {
      when : "!D0 & !D1 & KI & IQ0 & IQ1";
      value : 454.348;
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
      capacitance : 0.00419867;
      rise_capacitance : 0.00426635;
      fall_capacitance : 0.004131;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00167189, -0.00174496, -0.00180037, -0.00183499, -0.0018601, -0.00187759");
        }
        fall_power (energy_slew) {
          values ("0.00345264, 0.00344384, 0.00344286, 0.00344261, 0.00344214, 0.00344033");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00419881;
      rise_capacitance : 0.00426643;
      fall_capacitance : 0.00413119;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00167268, -0.00174506, -0.0018004, -0.00183507, -0.0018601, -0.00187724");
        }
        fall_power (energy_slew) {
          values ("0.00345253, 0.00344451, 0.00344286, 0.00344261, 0.003442, 0.00344072");
        }
      }
    }
    pin (KI) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0154261;
      rise_capacitance : 0.0155083;
      fall_capacitance : 0.015344;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.0105173, -0.0107191, -0.01086, -0.0109488, -0.0110119, -0.0110575");
        }
        fall_power (energy_slew) {
          values ("0.0125683, 0.0125342, 0.0125238, 0.0125181, 0.0125183, 0.0125191");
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
          values ("0.117892, 0.127151, 0.142232, 0.163448, 0.199353, 0.264469", \
                  "0.124776, 0.134024, 0.149094, 0.170297, 0.20619, 0.27131", \
                  "0.143068, 0.152323, 0.167367, 0.188518, 0.2244, 0.289515", \
                  "0.190157, 0.199374, 0.214344, 0.235423, 0.271199, 0.336307", \
                  "0.282564, 0.294131, 0.311965, 0.335331, 0.371927, 0.43702", \
                  "0.41558, 0.431187, 0.455316, 0.48507, 0.524694, 0.589445");
        }
        rise_transition (delay_grid) {
          values ("0.0291044, 0.0360114, 0.0496597, 0.0707085, 0.112592, 0.200217", \
                  "0.0290682, 0.0359498, 0.0496255, 0.0706741, 0.112625, 0.200173", \
                  "0.0290677, 0.0359252, 0.0495874, 0.0706235, 0.112566, 0.200145", \
                  "0.0292816, 0.0362048, 0.0497901, 0.0706917, 0.112583, 0.200097", \
                  "0.0401632, 0.0473541, 0.0598695, 0.0781393, 0.11633, 0.201011", \
                  "0.0585246, 0.0678419, 0.0821668, 0.0967716, 0.126895, 0.203499");
        }
        cell_fall (delay_grid) {
          values ("0.118826, 0.128931, 0.145722, 0.169339, 0.208024, 0.27629", \
                  "0.125036, 0.135123, 0.151882, 0.175506, 0.214168, 0.282435", \
                  "0.142093, 0.152173, 0.16889, 0.19246, 0.231094, 0.29936", \
                  "0.185544, 0.195597, 0.212267, 0.235741, 0.274276, 0.342546", \
                  "0.261177, 0.273397, 0.292848, 0.31855, 0.357988, 0.426493", \
                  "0.356158, 0.372262, 0.397516, 0.42869, 0.470212, 0.538386");
        }
        fall_transition (delay_grid) {
          values ("0.0303911, 0.0384117, 0.053139, 0.0743294, 0.114271, 0.198145", \
                  "0.0303656, 0.0383565, 0.0531223, 0.0742949, 0.114234, 0.197944", \
                  "0.0303536, 0.038366, 0.0531078, 0.0742817, 0.11417, 0.197887", \
                  "0.0311409, 0.0390011, 0.05352, 0.0744648, 0.114223, 0.197832", \
                  "0.0417404, 0.0498288, 0.0635229, 0.08209, 0.118305, 0.199251", \
                  "0.0596862, 0.0698363, 0.0844589, 0.099066, 0.12742, 0.201619");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.127201, 0.136485, 0.151536, 0.172713, 0.208578, 0.273446", \
                  "0.133462, 0.142727, 0.157762, 0.178931, 0.214795, 0.279688", \
                  "0.15004, 0.159293, 0.174293, 0.195389, 0.231233, 0.296145", \
                  "0.191818, 0.201028, 0.215984, 0.236971, 0.272689, 0.337642", \
                  "0.274926, 0.285924, 0.303105, 0.326062, 0.362692, 0.427788", \
                  "0.405014, 0.419292, 0.441375, 0.469204, 0.508512, 0.573641");
        }
        rise_transition (delay_grid) {
          values ("0.0289879, 0.0359936, 0.0495043, 0.0707473, 0.112631, 0.20024", \
                  "0.0290065, 0.0359793, 0.0494778, 0.0707225, 0.112608, 0.200277", \
                  "0.0289795, 0.0359307, 0.0494715, 0.0707037, 0.112639, 0.200198", \
                  "0.029591, 0.0364466, 0.0497889, 0.0707433, 0.112521, 0.20007", \
                  "0.0372172, 0.0443628, 0.0573254, 0.0765895, 0.115549, 0.200832", \
                  "0.0521135, 0.0606018, 0.0746752, 0.0913316, 0.12412, 0.203113");
        }
        cell_fall (delay_grid) {
          values ("0.124529, 0.134716, 0.151638, 0.175277, 0.213477, 0.281291", \
                  "0.131075, 0.141231, 0.158135, 0.181773, 0.219994, 0.287802", \
                  "0.146295, 0.156429, 0.173258, 0.196819, 0.235031, 0.302847", \
                  "0.182307, 0.192498, 0.209331, 0.232762, 0.270835, 0.33873", \
                  "0.245376, 0.257322, 0.276572, 0.302122, 0.341349, 0.409805", \
                  "0.331208, 0.346142, 0.369864, 0.399556, 0.441095, 0.509668");
        }
        fall_transition (delay_grid) {
          values ("0.0304629, 0.0385795, 0.0533282, 0.0742579, 0.11397, 0.197914", \
                  "0.0304485, 0.0385749, 0.0533075, 0.0742432, 0.113861, 0.197883", \
                  "0.0304286, 0.0385495, 0.053311, 0.0742307, 0.113866, 0.197705", \
                  "0.0318603, 0.0395893, 0.0538249, 0.0742879, 0.113625, 0.197605", \
                  "0.039057, 0.04758, 0.0618415, 0.0807373, 0.117775, 0.198768", \
                  "0.0531074, 0.0628323, 0.0778237, 0.093871, 0.12539, 0.201399");
        }
      }
      internal_power () {
        related_pin : "D0";
        rise_power (energy_grid) {
          values ("0.0172112, 0.0173072, 0.0144469, 0.0145023, 0.0178716, 0.0180275", \
                  "0.0170507, 0.017146, 0.0142861, 0.0143414, 0.0177125, 0.0178725", \
                  "0.0139165, 0.0168699, 0.0140088, 0.0140564, 0.0174209, 0.0175792", \
                  "0.0164629, 0.0165445, 0.0136689, 0.0136979, 0.0170368, 0.0171981", \
                  "0.0166329, 0.0137721, 0.013766, 0.0137586, 0.0170061, 0.0171575", \
                  "0.0153194, 0.0152197, 0.0151369, 0.0150523, 0.0181598, 0.0182776");
        }
        fall_power (energy_grid) {
          values ("0.0243697, 0.0244383, 0.0245452, 0.0247098, 0.0249001, 0.0250717", \
                  "0.0242289, 0.0242974, 0.024403, 0.0245681, 0.0247578, 0.0249202", \
                  "0.0240168, 0.0240836, 0.0241824, 0.0243384, 0.0245248, 0.024692", \
                  "0.0238158, 0.0238634, 0.0239356, 0.0240681, 0.0242412, 0.0244148", \
                  "0.0241231, 0.0241218, 0.0241441, 0.024225, 0.0243567, 0.0245211", \
                  "0.0257485, 0.0256532, 0.0255811, 0.0255978, 0.0256653, 0.0257831");
        }
      }
      internal_power () {
        related_pin : "KI";
        rise_power (energy_grid) {
          values ("0.00957807, 0.00967892, 0.00985391, 0.0100587, 0.0102654, 0.0104736", \
                  "0.00927334, 0.00937162, 0.00954488, 0.00974735, 0.00995292, 0.0101623", \
                  "0.00890551, 0.00900276, 0.00917117, 0.00935776, 0.00955724, 0.00976243", \
                  "0.00831358, 0.00838938, 0.0085307, 0.00869211, 0.00888663, 0.00910224", \
                  "0.00803325, 0.00807965, 0.00818488, 0.0083201, 0.00849165, 0.00868192", \
                  "0.00911831, 0.00908971, 0.00910617, 0.00915479, 0.00926573, 0.00940793");
        }
        fall_power (energy_grid) {
          values ("0.0525808, 0.0527419, 0.0530031, 0.0533051, 0.0535959, 0.0321851", \
                  "0.0522262, 0.0523846, 0.0526375, 0.0529384, 0.0532428, 0.0320171", \
                  "0.0517637, 0.051915, 0.0521421, 0.0524175, 0.0527256, 0.0529627", \
                  "0.0507391, 0.0508473, 0.051018, 0.0512568, 0.0515739, 0.0518863", \
                  "0.050378, 0.0504288, 0.0505448, 0.0507241, 0.0308396, 0.0308952", \
                  "0.0317601, 0.0316962, 0.0524194, 0.0524965, 0.0316303, 0.0316619");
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
          values ("0.117889, 0.127146, 0.142219, 0.163441, 0.199363, 0.264494", \
                  "0.124771, 0.134019, 0.149074, 0.17029, 0.206198, 0.271329", \
                  "0.14306, 0.15232, 0.167352, 0.188526, 0.224409, 0.289536", \
                  "0.190153, 0.199369, 0.214336, 0.235421, 0.271208, 0.336329", \
                  "0.282557, 0.294114, 0.311953, 0.335314, 0.37194, 0.437044", \
                  "0.415614, 0.431187, 0.455281, 0.485072, 0.524734, 0.589498");
        }
        rise_transition (delay_grid) {
          values ("0.0291036, 0.0359759, 0.0495954, 0.0706925, 0.11263, 0.200232", \
                  "0.0290696, 0.0359486, 0.0496236, 0.0706852, 0.112651, 0.200206", \
                  "0.0290206, 0.0360057, 0.0496112, 0.0706649, 0.112601, 0.200162", \
                  "0.0292801, 0.0362043, 0.0497905, 0.0707104, 0.112604, 0.200139", \
                  "0.0401624, 0.0473613, 0.0598691, 0.0781153, 0.116381, 0.201022", \
                  "0.0583153, 0.0676917, 0.0819715, 0.0968449, 0.126959, 0.203527");
        }
        cell_fall (delay_grid) {
          values ("0.11883, 0.128934, 0.145703, 0.169341, 0.208026, 0.276321", \
                  "0.12502, 0.135122, 0.151872, 0.1755, 0.214183, 0.282459", \
                  "0.14209, 0.152157, 0.168883, 0.19245, 0.231106, 0.299398", \
                  "0.185529, 0.195589, 0.212256, 0.235733, 0.274292, 0.342588", \
                  "0.26116, 0.273384, 0.292822, 0.318537, 0.357996, 0.426526", \
                  "0.356177, 0.372239, 0.397473, 0.428672, 0.470252, 0.538434");
        }
        fall_transition (delay_grid) {
          values ("0.0303855, 0.038392, 0.0531515, 0.0743444, 0.114323, 0.198113", \
                  "0.0303739, 0.0383604, 0.0531241, 0.074314, 0.114266, 0.19811", \
                  "0.0303516, 0.0383642, 0.0531069, 0.0743015, 0.114222, 0.198088", \
                  "0.0311292, 0.0390022, 0.0535223, 0.0744662, 0.114208, 0.19798", \
                  "0.0416972, 0.0498173, 0.0635745, 0.0821326, 0.11836, 0.19912", \
                  "0.0595968, 0.0699168, 0.0844663, 0.0991384, 0.127498, 0.201489");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.127192, 0.136471, 0.151524, 0.172693, 0.208587, 0.273458", \
                  "0.133452, 0.142713, 0.157757, 0.178916, 0.214801, 0.279695", \
                  "0.149999, 0.159245, 0.174254, 0.19534, 0.2312, 0.296119", \
                  "0.191825, 0.201048, 0.215999, 0.236995, 0.27273, 0.337687", \
                  "0.275082, 0.286029, 0.303227, 0.326181, 0.362826, 0.427933", \
                  "0.405242, 0.419517, 0.441539, 0.469401, 0.508747, 0.573836");
        }
        rise_transition (delay_grid) {
          values ("0.0290241, 0.0359505, 0.0495148, 0.0707375, 0.11265, 0.200264", \
                  "0.0290088, 0.0359526, 0.0495153, 0.0707363, 0.11266, 0.200251", \
                  "0.0289698, 0.0359326, 0.0495108, 0.0707375, 0.112595, 0.200246", \
                  "0.0295504, 0.0364219, 0.0498215, 0.0707552, 0.112535, 0.200094", \
                  "0.0371415, 0.0442268, 0.0573803, 0.0765768, 0.115598, 0.200863", \
                  "0.0519886, 0.0604709, 0.0745323, 0.0913889, 0.124161, 0.203139");
        }
        cell_fall (delay_grid) {
          values ("0.124492, 0.134622, 0.151467, 0.175103, 0.21343, 0.281322", \
                  "0.131006, 0.141117, 0.157912, 0.181548, 0.219928, 0.287839", \
                  "0.146175, 0.156255, 0.173, 0.196558, 0.2349, 0.30284", \
                  "0.182161, 0.192302, 0.209071, 0.232502, 0.270719, 0.338723", \
                  "0.245346, 0.257226, 0.276322, 0.301883, 0.341368, 0.409844", \
                  "0.331188, 0.346131, 0.369748, 0.39952, 0.441126, 0.509728");
        }
        fall_transition (delay_grid) {
          values ("0.0303413, 0.0383774, 0.0533192, 0.0742651, 0.114302, 0.197947", \
                  "0.0303606, 0.0383796, 0.0532954, 0.0742416, 0.114294, 0.197915", \
                  "0.0303038, 0.0383542, 0.0533011, 0.0742358, 0.114232, 0.19788", \
                  "0.0317755, 0.0393971, 0.0538194, 0.0743039, 0.114002, 0.197716", \
                  "0.0389044, 0.0473047, 0.0618677, 0.0807729, 0.117847, 0.198885", \
                  "0.0531367, 0.0628149, 0.0778371, 0.0942076, 0.125469, 0.201461");
        }
      }
      internal_power () {
        related_pin : "D1";
        rise_power (energy_grid) {
          values ("0.0172349, 0.0173305, 0.0144684, 0.0145238, 0.0178959, 0.0180558", \
                  "0.0170744, 0.0171694, 0.0143068, 0.014364, 0.0177367, 0.017897", \
                  "0.0139384, 0.0139646, 0.0140306, 0.0140793, 0.0174449, 0.0176036", \
                  "0.0164859, 0.0165671, 0.0136901, 0.0137192, 0.0170606, 0.0172218", \
                  "0.0166552, 0.0137937, 0.0137869, 0.0137778, 0.0170288, 0.0171804", \
                  "0.0153393, 0.0152409, 0.0151513, 0.0150741, 0.018182, 0.0183");
        }
        fall_power (energy_grid) {
          values ("0.0244152, 0.0244835, 0.0245883, 0.0247546, 0.0249448, 0.025117", \
                  "0.0242735, 0.0243431, 0.0244471, 0.0246126, 0.0248018, 0.0249689", \
                  "0.0240614, 0.0241285, 0.0242263, 0.0243828, 0.0245689, 0.0247391", \
                  "0.0238596, 0.0239066, 0.023979, 0.0241113, 0.0242846, 0.02446", \
                  "0.0241642, 0.024164, 0.024185, 0.0242676, 0.0243987, 0.0245631", \
                  "0.0257884, 0.0256955, 0.025621, 0.0256392, 0.0257049, 0.0258242");
        }
      }
      internal_power () {
        related_pin : "KI";
        rise_power (energy_grid) {
          values ("0.00974008, 0.00983831, 0.0100161, 0.0102187, 0.0104275, 0.0106377", \
                  "0.00943391, 0.00953263, 0.00970973, 0.00990841, 0.0101174, 0.0103243", \
                  "0.0090644, 0.0091607, 0.00933378, 0.00951763, 0.00971606, 0.00992274", \
                  "0.00846472, 0.00854051, 0.00868568, 0.00884594, 0.00904098, 0.00925733", \
                  "0.00817644, 0.00822405, 0.00833064, 0.00846582, 0.0086364, 0.00883132", \
                  "0.00924612, 0.00921962, 0.00923523, 0.00928365, 0.0093964, 0.0095365");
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
          values ("0.198799, 0.2044, 0.214906, 0.232248, 0.266124, 0.333125", \
                  "0.204957, 0.210549, 0.221045, 0.238409, 0.272271, 0.339303", \
                  "0.221834, 0.227436, 0.237927, 0.255292, 0.289136, 0.356208", \
                  "0.264617, 0.270204, 0.28073, 0.298089, 0.331937, 0.398992", \
                  "0.348866, 0.353746, 0.363575, 0.380447, 0.4139, 0.48064", \
                  "0.462376, 0.466126, 0.474657, 0.490544, 0.523125, 0.589329");
        }
        rise_transition (delay_grid) {
          values ("0.0251533, 0.0315291, 0.0438226, 0.065076, 0.110023, 0.202902", \
                  "0.0251911, 0.0315654, 0.0438251, 0.0650731, 0.110021, 0.202796", \
                  "0.0251953, 0.0315378, 0.043826, 0.0650719, 0.110012, 0.202612", \
                  "0.0252466, 0.0315552, 0.0438211, 0.0650811, 0.110025, 0.202607", \
                  "0.0261663, 0.0324843, 0.0443981, 0.0653834, 0.110106, 0.202782", \
                  "0.0287083, 0.0348187, 0.0460461, 0.0663194, 0.110476, 0.202776");
        }
        cell_fall (delay_grid) {
          values ("0.203773, 0.209774, 0.220812, 0.238536, 0.272918, 0.340271", \
                  "0.210611, 0.21661, 0.227654, 0.245373, 0.279763, 0.347128", \
                  "0.228786, 0.234791, 0.245842, 0.263555, 0.297943, 0.365297", \
                  "0.275264, 0.281252, 0.292293, 0.310015, 0.344393, 0.411762", \
                  "0.376967, 0.382278, 0.392551, 0.409711, 0.443712, 0.510855", \
                  "0.5319, 0.536102, 0.544773, 0.560793, 0.593863, 0.660425");
        }
        fall_transition (delay_grid) {
          values ("0.0282806, 0.0347139, 0.0469883, 0.0674589, 0.110493, 0.199815", \
                  "0.0282977, 0.0347124, 0.0469885, 0.067482, 0.11053, 0.199855", \
                  "0.0282866, 0.0347144, 0.0469572, 0.0674839, 0.110505, 0.199843", \
                  "0.0283314, 0.0347103, 0.0469313, 0.0674833, 0.11052, 0.19978", \
                  "0.0289596, 0.0353447, 0.0474178, 0.0676521, 0.110579, 0.199872", \
                  "0.031123, 0.0374171, 0.0490653, 0.0686757, 0.110996, 0.199971");
        }
      }
      timing () {
        related_pin : "D1";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.199059, 0.204675, 0.215172, 0.232531, 0.266395, 0.33337", \
                  "0.205217, 0.210827, 0.221323, 0.238688, 0.272547, 0.339579", \
                  "0.222098, 0.227698, 0.238207, 0.255565, 0.28941, 0.356457", \
                  "0.264871, 0.270471, 0.280999, 0.298359, 0.332196, 0.399202", \
                  "0.349128, 0.354023, 0.363851, 0.380731, 0.41417, 0.480965", \
                  "0.462691, 0.466454, 0.474969, 0.490856, 0.523432, 0.58962");
        }
        rise_transition (delay_grid) {
          values ("0.0252277, 0.031601, 0.0438239, 0.0651038, 0.110033, 0.202858", \
                  "0.0252238, 0.0316028, 0.0438208, 0.0651033, 0.110032, 0.202971", \
                  "0.0252298, 0.0316018, 0.043868, 0.0650849, 0.110024, 0.202984", \
                  "0.0252732, 0.0315837, 0.0438136, 0.065108, 0.110017, 0.202863", \
                  "0.0262077, 0.0325027, 0.0444697, 0.0654101, 0.110083, 0.202607", \
                  "0.0286975, 0.0348747, 0.0460685, 0.0663691, 0.110477, 0.202575");
        }
        cell_fall (delay_grid) {
          values ("0.204032, 0.210048, 0.221097, 0.238829, 0.273216, 0.340588", \
                  "0.210874, 0.216888, 0.227941, 0.245666, 0.28006, 0.347426", \
                  "0.229049, 0.235067, 0.246124, 0.263856, 0.298239, 0.365595", \
                  "0.275526, 0.281524, 0.292573, 0.310305, 0.344688, 0.412061", \
                  "0.37724, 0.382562, 0.392844, 0.410009, 0.444009, 0.511167", \
                  "0.532224, 0.536435, 0.545116, 0.561136, 0.594205, 0.660765");
        }
        fall_transition (delay_grid) {
          values ("0.0283367, 0.0347601, 0.0470049, 0.0675243, 0.110521, 0.199783", \
                  "0.0283382, 0.0347547, 0.0469945, 0.0675229, 0.110558, 0.199911", \
                  "0.0283503, 0.0347505, 0.0470158, 0.0675092, 0.110533, 0.199857", \
                  "0.0283699, 0.0347675, 0.046994, 0.0675243, 0.110536, 0.199772", \
                  "0.0290097, 0.035383, 0.0474483, 0.0677425, 0.1106, 0.19996", \
                  "0.0311583, 0.0374475, 0.0490799, 0.0687093, 0.111024, 0.199974");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.211757, 0.217529, 0.228073, 0.245427, 0.279624, 0.347129", \
                  "0.218258, 0.224014, 0.234543, 0.251904, 0.286076, 0.35365", \
                  "0.233126, 0.238888, 0.249421, 0.266781, 0.300959, 0.368485", \
                  "0.267632, 0.273371, 0.283936, 0.301316, 0.335496, 0.403146", \
                  "0.337916, 0.343272, 0.353436, 0.370537, 0.404459, 0.471712", \
                  "0.438758, 0.443327, 0.452477, 0.468903, 0.502287, 0.569357");
        }
        rise_transition (delay_grid) {
          values ("0.0240949, 0.0306065, 0.0431883, 0.0645106, 0.109497, 0.202051", \
                  "0.0240931, 0.0306315, 0.0431753, 0.0645245, 0.109529, 0.202005", \
                  "0.0240831, 0.0306031, 0.0431761, 0.0645238, 0.109525, 0.202021", \
                  "0.0241643, 0.0306734, 0.0431886, 0.0645223, 0.109534, 0.202092", \
                  "0.0247136, 0.0312006, 0.0435761, 0.0647608, 0.109378, 0.202026", \
                  "0.0262183, 0.0326701, 0.0446396, 0.0653417, 0.109909, 0.20243");
        }
        cell_fall (delay_grid) {
          values ("0.213314, 0.219344, 0.230424, 0.248192, 0.28273, 0.35061", \
                  "0.219542, 0.225565, 0.236632, 0.254409, 0.288928, 0.356787", \
                  "0.235912, 0.241919, 0.252981, 0.270738, 0.30523, 0.373024", \
                  "0.276464, 0.282441, 0.293513, 0.311299, 0.345823, 0.413559", \
                  "0.366426, 0.371998, 0.382603, 0.400028, 0.434121, 0.501545", \
                  "0.513975, 0.518653, 0.528035, 0.544684, 0.578276, 0.645105");
        }
        fall_transition (delay_grid) {
          values ("0.0283472, 0.0347457, 0.0469818, 0.0675163, 0.110514, 0.199837", \
                  "0.0283443, 0.0347405, 0.0469984, 0.0675171, 0.110534, 0.199817", \
                  "0.0283506, 0.0347476, 0.0469957, 0.0675103, 0.110514, 0.199756", \
                  "0.0283852, 0.0348055, 0.0470169, 0.0675092, 0.110507, 0.199861", \
                  "0.028756, 0.0351405, 0.047202, 0.0673833, 0.110272, 0.199725", \
                  "0.0306042, 0.0368698, 0.0485789, 0.0684749, 0.110847, 0.199792");
        }
      }
    }
  }
}
