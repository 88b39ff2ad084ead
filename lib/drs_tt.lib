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
      capacitance : 0.00367939;
      rise_capacitance : 0.00367472;
      fall_capacitance : 0.00368407;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00141818, -0.00146039, -0.00148804, -0.00150652, -0.00152046, -0.00153089");
        }
        fall_power (energy_slew) {
          values ("0.00274397, 0.00272094, 0.0027157, 0.00271115, 0.0027083, 0.0027064");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00372723;
      rise_capacitance : 0.00371717;
      fall_capacitance : 0.0037373;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00207755, -0.0021866, -0.00225422, -0.00229699, -0.00232875, -0.00235248");
        }
        fall_power (energy_slew) {
          values ("0.00288903, 0.00289489, 0.00289847, 0.00286967, 0.00284287, 0.00278739");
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
          values ("0.0947146, 0.102736, 0.116999, 0.138555, 0.179311, 0.258747", \
                  "0.101677, 0.109649, 0.123825, 0.145399, 0.18619, 0.265647", \
                  "0.120376, 0.1282, 0.142216, 0.163674, 0.204557, 0.284189", \
                  "0.163954, 0.171916, 0.185899, 0.207301, 0.248171, 0.328048", \
                  "0.237329, 0.246202, 0.261018, 0.282751, 0.323567, 0.403474", \
                  "0.339806, 0.351258, 0.369243, 0.393021, 0.434168, 0.51325");
        }
        rise_transition (delay_grid) {
          values ("0.0311079, 0.0388333, 0.0547545, 0.0820224, 0.138075, 0.251195", \
                  "0.0310478, 0.0388017, 0.0546671, 0.0820187, 0.137981, 0.251147", \
                  "0.0311002, 0.0388183, 0.054757, 0.0819919, 0.137971, 0.251102", \
                  "0.033291, 0.0405197, 0.0557621, 0.0825663, 0.1381, 0.251082", \
                  "0.0434849, 0.0492826, 0.0623956, 0.0870529, 0.140611, 0.252468", \
                  "0.0616763, 0.0672718, 0.0783513, 0.0988637, 0.147021, 0.255075");
        }
        cell_fall (delay_grid) {
          values ("0.115216, 0.12349, 0.1375, 0.157534, 0.193485, 0.261671", \
                  "0.12073, 0.128923, 0.142873, 0.16286, 0.198823, 0.267044", \
                  "0.137523, 0.145591, 0.159358, 0.179286, 0.215275, 0.283558", \
                  "0.179253, 0.187285, 0.201064, 0.221071, 0.25727, 0.325849", \
                  "0.248988, 0.257908, 0.272673, 0.293468, 0.330356, 0.399603", \
                  "0.340389, 0.351452, 0.368961, 0.391934, 0.430018, 0.4991");
        }
        fall_transition (delay_grid) {
          values ("0.0331243, 0.0394705, 0.0521109, 0.07347, 0.117095, 0.206042", \
                  "0.0330842, 0.0394312, 0.0520664, 0.073439, 0.11695, 0.205997", \
                  "0.0331042, 0.0394912, 0.0521491, 0.0734561, 0.116916, 0.205956", \
                  "0.0347528, 0.0408018, 0.0530622, 0.0740675, 0.117281, 0.205939", \
                  "0.0445402, 0.0497999, 0.0606466, 0.0800302, 0.121443, 0.208575", \
                  "0.0616665, 0.0667665, 0.0762148, 0.0928313, 0.129857, 0.212973");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.0935902, 0.101576, 0.115781, 0.137321, 0.178114, 0.257726", \
                  "0.101242, 0.109202, 0.12338, 0.144913, 0.185723, 0.265316", \
                  "0.11934, 0.127206, 0.141277, 0.162765, 0.203652, 0.283334", \
                  "0.158852, 0.166803, 0.180902, 0.202382, 0.24332, 0.32324", \
                  "0.228261, 0.237132, 0.252154, 0.274185, 0.315247, 0.39507", \
                  "0.329691, 0.340791, 0.358546, 0.382589, 0.424531, 0.504201");
        }
        rise_transition (delay_grid) {
          values ("0.0310387, 0.0387939, 0.0547344, 0.0820408, 0.137969, 0.251154", \
                  "0.0310337, 0.0387898, 0.0546785, 0.0820302, 0.137875, 0.251103", \
                  "0.0310915, 0.0387855, 0.0546556, 0.0819681, 0.137951, 0.251055", \
                  "0.0327909, 0.0401529, 0.0556085, 0.0825359, 0.138004, 0.251108", \
                  "0.0406969, 0.0472824, 0.0612128, 0.0864234, 0.140092, 0.251887", \
                  "0.0565761, 0.06268, 0.074688, 0.0968308, 0.146421, 0.254812");
        }
        cell_fall (delay_grid) {
          values ("0.11074, 0.118927, 0.132828, 0.152808, 0.188796, 0.257128", \
                  "0.118019, 0.126175, 0.140055, 0.16003, 0.196034, 0.26434", \
                  "0.134094, 0.14219, 0.156008, 0.175968, 0.211987, 0.280372", \
                  "0.169153, 0.177314, 0.191155, 0.21122, 0.247472, 0.316037", \
                  "0.229215, 0.238224, 0.253231, 0.274332, 0.311483, 0.380505", \
                  "0.31199, 0.32285, 0.340304, 0.363657, 0.402685, 0.472619");
        }
        fall_transition (delay_grid) {
          values ("0.0330982, 0.0394205, 0.0520787, 0.0734032, 0.117004, 0.205987", \
                  "0.0330782, 0.0394094, 0.0520647, 0.0733834, 0.116987, 0.205922", \
                  "0.0330835, 0.0394598, 0.0521449, 0.0734566, 0.11698, 0.205938", \
                  "0.0345166, 0.040654, 0.052981, 0.0739179, 0.117249, 0.205969", \
                  "0.0419686, 0.0477696, 0.0594032, 0.0793152, 0.120913, 0.207861", \
                  "0.0560955, 0.0617435, 0.0723937, 0.090495, 0.129138, 0.212696");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_grid) {
          values ("0.00614448, 0.00629086, 0.00649448, 0.00668448, 0.00684751, 0.00693193", \
                  "0.00599486, 0.0061341, 0.0063303, 0.00651952, 0.00669339, 0.00678601", \
                  "0.00575769, 0.00587269, 0.00603334, 0.00620488, 0.00639459, 0.00652651", \
                  "0.00551127, 0.00559763, 0.00572915, 0.00588433, 0.00609007, 0.00627586", \
                  "0.0057345, 0.00578781, 0.00588213, 0.00601613, 0.00619952, 0.00639553", \
                  "0.0069778, 0.00698785, 0.00702818, 0.0071168, 0.00727214, 0.00745194");
        }
        fall_power (energy_grid) {
          values ("0.0115251, 0.0116954, 0.0119292, 0.0121346, 0.0122906, 0.0123808", \
                  "0.0113352, 0.0114988, 0.0117258, 0.0119289, 0.01209, 0.0121854", \
                  "0.0111204, 0.0112621, 0.0114554, 0.0116442, 0.0118167, 0.0119364", \
                  "0.0109217, 0.0110299, 0.0111924, 0.011376, 0.0115825, 0.0117641", \
                  "0.011145, 0.0112137, 0.0113294, 0.0114796, 0.0116792, 0.0118931", \
                  "0.0123849, 0.0124057, 0.0124636, 0.0125644, 0.0127301, 0.0129391");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_grid) {
          values ("0.00544923, 0.00559186, 0.00578815, 0.0059762, 0.00615678, 0.00627479", \
                  "0.00532101, 0.0054593, 0.0056525, 0.00584007, 0.00602464, 0.00614624", \
                  "0.00518081, 0.00530123, 0.00547396, 0.0056521, 0.00584729, 0.00599098", \
                  "0.00498762, 0.00508683, 0.00522848, 0.00539641, 0.00560948, 0.00579842", \
                  "0.00508621, 0.00515125, 0.00525903, 0.0054041, 0.00560107, 0.00580257", \
                  "0.00609233, 0.00611693, 0.006172, 0.00627492, 0.00644475, 0.00663597");
        }
        fall_power (energy_grid) {
          values ("0.0116371, 0.0117991, 0.0120202, 0.0122238, 0.0124009, 0.0125271", \
                  "0.0115496, 0.0117092, 0.0119282, 0.0121303, 0.0123091, 0.012437", \
                  "0.0114645, 0.0116111, 0.0118149, 0.0120137, 0.0121996, 0.0123403", \
                  "0.0113255, 0.011446, 0.0116235, 0.0118211, 0.0120346, 0.0122181", \
                  "0.0114242, 0.0115076, 0.011639, 0.011804, 0.0120153, 0.0122302", \
                  "0.0124229, 0.0124638, 0.0125428, 0.0126624, 0.0128431, 0.0130625");
        }
      }
    }
  }
}
