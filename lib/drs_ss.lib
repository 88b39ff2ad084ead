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
      capacitance : 0.00359972;
      rise_capacitance : 0.00360775;
      fall_capacitance : 0.00359168;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00114272, -0.00117371, -0.001197, -0.0012131, -0.00122511, -0.00123481");
        }
        fall_power (energy_slew) {
          values ("0.00216759, 0.00214821, 0.00214116, 0.00213806, 0.00213566, 0.00213431");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00341209;
      rise_capacitance : 0.00340702;
      fall_capacitance : 0.00341717;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00155141, -0.0016298, -0.00168681, -0.00172388, -0.00175169, -0.00177257");
        }
        fall_power (energy_slew) {
          values ("0.00221555, 0.00221816, 0.00221876, 0.00221831, 0.00221845, 0.00221888");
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
          values ("0.153646, 0.166155, 0.188321, 0.221922, 0.285545, 0.409903", \
                  "0.160687, 0.173138, 0.195275, 0.228894, 0.292575, 0.41698", \
                  "0.179448, 0.191787, 0.21375, 0.247285, 0.310959, 0.435572", \
                  "0.227105, 0.239262, 0.261023, 0.294452, 0.358356, 0.483254", \
                  "0.329322, 0.342142, 0.36445, 0.398148, 0.462109, 0.586976", \
                  "0.481566, 0.497405, 0.522628, 0.557699, 0.621572, 0.746069");
        }
        rise_transition (delay_grid) {
          values ("0.048834, 0.0607808, 0.0853533, 0.127791, 0.214582, 0.390459", \
                  "0.0487895, 0.0607269, 0.0852428, 0.127607, 0.214535, 0.3904", \
                  "0.0487495, 0.0607011, 0.0853886, 0.127549, 0.214081, 0.390064", \
                  "0.0490034, 0.0609397, 0.0855576, 0.127613, 0.214309, 0.390146", \
                  "0.057852, 0.068129, 0.0906283, 0.131009, 0.215914, 0.390757", \
                  "0.0820718, 0.0902977, 0.108182, 0.143016, 0.222692, 0.393997");
        }
        cell_fall (delay_grid) {
          values ("0.182285, 0.195619, 0.218365, 0.251264, 0.311055, 0.425643", \
                  "0.187768, 0.201055, 0.22379, 0.256671, 0.316519, 0.431", \
                  "0.204479, 0.217627, 0.240139, 0.272972, 0.33278, 0.447386", \
                  "0.249028, 0.261966, 0.284258, 0.317008, 0.377036, 0.491939", \
                  "0.346225, 0.359734, 0.382788, 0.416249, 0.477019, 0.59233", \
                  "0.483935, 0.499838, 0.525396, 0.560516, 0.622006, 0.737767");
        }
        fall_transition (delay_grid) {
          values ("0.0528073, 0.0633838, 0.0845678, 0.120436, 0.193812, 0.343937", \
                  "0.0527569, 0.0633294, 0.0845204, 0.120385, 0.193715, 0.34412", \
                  "0.0527321, 0.0632861, 0.0845078, 0.12031, 0.193782, 0.343597", \
                  "0.052897, 0.0635188, 0.0847125, 0.120472, 0.193764, 0.34372", \
                  "0.0608897, 0.0705546, 0.0904793, 0.124699, 0.19619, 0.344351", \
                  "0.0834938, 0.0914858, 0.108012, 0.138243, 0.205234, 0.350422");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.151358, 0.163785, 0.185873, 0.219465, 0.283213, 0.407752", \
                  "0.159722, 0.172133, 0.194189, 0.227776, 0.291522, 0.416127", \
                  "0.179503, 0.191872, 0.213852, 0.247392, 0.311144, 0.435751", \
                  "0.225578, 0.237764, 0.259618, 0.293106, 0.35696, 0.481831", \
                  "0.322836, 0.335795, 0.358264, 0.392047, 0.455975, 0.580924", \
                  "0.475615, 0.491016, 0.51623, 0.55185, 0.616475, 0.741331");
        }
        rise_transition (delay_grid) {
          values ("0.0487827, 0.0607503, 0.0852841, 0.1277, 0.214559, 0.39005", \
                  "0.0487644, 0.0606922, 0.085261, 0.127533, 0.214535, 0.390253", \
                  "0.0487392, 0.0606971, 0.0852911, 0.127665, 0.214228, 0.39022", \
                  "0.0488927, 0.0608556, 0.0854283, 0.127723, 0.214096, 0.389983", \
                  "0.055652, 0.066503, 0.0896572, 0.130248, 0.215557, 0.390483", \
                  "0.0747209, 0.0841304, 0.104119, 0.140992, 0.221831, 0.393611");
        }
        cell_fall (delay_grid) {
          values ("0.174383, 0.18758, 0.210176, 0.243005, 0.302945, 0.41772", \
                  "0.182569, 0.195755, 0.218335, 0.251165, 0.311082, 0.425822", \
                  "0.200965, 0.214087, 0.236597, 0.26942, 0.329335, 0.444041", \
                  "0.242121, 0.255089, 0.277507, 0.310315, 0.370375, 0.485254", \
                  "0.327744, 0.341395, 0.364591, 0.398126, 0.458776, 0.573923", \
                  "0.454604, 0.470402, 0.496263, 0.53212, 0.594621, 0.710754");
        }
        fall_transition (delay_grid) {
          values ("0.0527625, 0.0633487, 0.0845691, 0.120378, 0.19372, 0.343789", \
                  "0.0527184, 0.0632592, 0.0844783, 0.120318, 0.193641, 0.343724", \
                  "0.0527176, 0.0633065, 0.0844955, 0.120313, 0.193684, 0.343861", \
                  "0.0528389, 0.0634529, 0.084632, 0.120413, 0.193655, 0.343853", \
                  "0.0592949, 0.0692812, 0.0894061, 0.12377, 0.195385, 0.344409", \
                  "0.0769932, 0.0861623, 0.104579, 0.136495, 0.204447, 0.349304");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_grid) {
          values ("0.00496858, 0.00507973, 0.00523084, 0.00535898, 0.00543941, 0.00547323", \
                  "0.00488889, 0.00499729, 0.00514622, 0.00527908, 0.00536646, 0.00540468", \
                  "0.00474727, 0.00484704, 0.00498234, 0.00510513, 0.00520512, 0.00525661", \
                  "0.00453809, 0.00461434, 0.00472551, 0.00483556, 0.00495202, 0.0050447", \
                  "0.00444215, 0.00450264, 0.00459023, 0.00468969, 0.00481132, 0.00492944", \
                  "0.00480065, 0.00483579, 0.00489818, 0.00498123, 0.00510581, 0.00522293");
        }
        fall_power (energy_grid) {
          values ("0.00921056, 0.00934373, 0.00952205, 0.00967354, 0.00978926, 0.00985643", \
                  "0.00910326, 0.00923454, 0.00941247, 0.00956722, 0.00968482, 0.00975433", \
                  "0.00895132, 0.00907382, 0.00923683, 0.00938681, 0.00950969, 0.00958749", \
                  "0.00877908, 0.00887616, 0.00901038, 0.00914862, 0.00929105, 0.00940396", \
                  "0.00865518, 0.00873013, 0.00883966, 0.00897256, 0.00913451, 0.00929697", \
                  "0.0089775, 0.00902234, 0.0090989, 0.00920246, 0.00934642, 0.0095141");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_grid) {
          values ("0.00451389, 0.00462167, 0.00476597, 0.00489163, 0.00499249, 0.00505428", \
                  "0.0044243, 0.00452987, 0.00467515, 0.00480524, 0.00490259, 0.00496912", \
                  "0.00433629, 0.00443738, 0.00457385, 0.00470169, 0.00480841, 0.00487327", \
                  "0.00421086, 0.00429528, 0.00441301, 0.00453555, 0.0046521, 0.00474505", \
                  "0.0040937, 0.00416258, 0.00425971, 0.00436395, 0.00448451, 0.00461441", \
                  "0.00430549, 0.00434719, 0.00441886, 0.00450818, 0.00463858, 0.00476324");
        }
        fall_power (energy_grid) {
          values ("0.00915785, 0.00928431, 0.00945399, 0.0096048, 0.00973733, 0.00983449", \
                  "0.00909547, 0.00922163, 0.00939161, 0.00954397, 0.0096768, 0.00977451", \
                  "0.00904136, 0.00916319, 0.00932612, 0.00947744, 0.00961303, 0.00971391", \
                  "0.00896258, 0.0090667, 0.00921343, 0.00936151, 0.00950951, 0.00963113", \
                  "0.0088487, 0.00893001, 0.00905224, 0.00919262, 0.00936028, 0.00951929", \
                  "0.00902718, 0.0090813, 0.00917048, 0.00928268, 0.00943514, 0.00960799");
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
      capacitance : 0.00388397;
      rise_capacitance : 0.00393841;
      fall_capacitance : 0.00382953;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00135903, -0.00139405, -0.00142585, -0.00144737, -0.00146295, -0.00147402");
        }
        fall_power (energy_slew) {
          values ("0.00242827, 0.00241824, 0.00241513, 0.00241356, 0.00241467, 0.00242078");
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00388398;
      rise_capacitance : 0.00393851;
      fall_capacitance : 0.00382945;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00135965, -0.00139404, -0.00142559, -0.00144763, -0.00146313, -0.00147398");
        }
        fall_power (energy_slew) {
          values ("0.00242842, 0.00241828, 0.00241491, 0.0024137, 0.00241506, 0.00242143");
        }
      }
    }
    pin (KI) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0118374;
      rise_capacitance : 0.0118386;
      fall_capacitance : 0.0118361;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00629618, -0.00641227, -0.00650457, -0.00656492, -0.00660858, -0.0066355");
        }
        fall_power (energy_slew) {
          values ("0.00761692, 0.00758602, 0.00757312, 0.00756557, 0.0075651, 0.00756817");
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
          values ("0.210278, 0.219966, 0.238252, 0.26708, 0.322369, 0.430617", \
                  "0.217329, 0.227, 0.24532, 0.274158, 0.329514, 0.437665", \
                  "0.235643, 0.245271, 0.263526, 0.292401, 0.34776, 0.456046", \
                  "0.28255, 0.292103, 0.310281, 0.339135, 0.394721, 0.503331", \
                  "0.395688, 0.405492, 0.423949, 0.452937, 0.508538, 0.617392", \
                  "0.577037, 0.587961, 0.607641, 0.63755, 0.69366, 0.802407");
        }
        rise_transition (delay_grid) {
          values ("0.0806285, 0.0907824, 0.111932, 0.148299, 0.22307, 0.374787", \
                  "0.0805811, 0.0907371, 0.111837, 0.148332, 0.222865, 0.374595", \
                  "0.0805669, 0.0907191, 0.111815, 0.14826, 0.222892, 0.374869", \
                  "0.0807302, 0.0908564, 0.111941, 0.148236, 0.222773, 0.374735", \
                  "0.0855434, 0.094961, 0.115019, 0.15028, 0.223936, 0.374733", \
                  "0.106215, 0.113499, 0.130433, 0.16191, 0.231074, 0.378647");
        }
        cell_fall (delay_grid) {
          values ("0.217352, 0.228086, 0.248137, 0.279246, 0.338153, 0.45256", \
                  "0.223313, 0.234084, 0.254136, 0.28527, 0.344215, 0.458613", \
                  "0.240237, 0.250941, 0.270952, 0.302106, 0.361112, 0.475564", \
                  "0.284342, 0.294971, 0.314921, 0.346131, 0.40536, 0.520144", \
                  "0.383156, 0.394025, 0.414402, 0.446164, 0.505724, 0.620854", \
                  "0.525457, 0.53715, 0.558507, 0.59099, 0.651214, 0.766786");
        }
        fall_transition (delay_grid) {
          values ("0.0882201, 0.0980035, 0.118685, 0.154509, 0.228111, 0.37797", \
                  "0.088163, 0.0979071, 0.118616, 0.154418, 0.228016, 0.378008", \
                  "0.0881597, 0.097883, 0.118618, 0.154389, 0.227952, 0.377933", \
                  "0.0884211, 0.0981474, 0.118806, 0.154496, 0.227965, 0.377896", \
                  "0.0947302, 0.103779, 0.123353, 0.157858, 0.22986, 0.378362", \
                  "0.114706, 0.122009, 0.138725, 0.170145, 0.238416, 0.384217");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.220412, 0.230125, 0.248415, 0.276977, 0.331533, 0.438766", \
                  "0.227456, 0.237184, 0.255505, 0.284171, 0.338906, 0.446105", \
                  "0.24542, 0.255078, 0.273304, 0.302003, 0.356912, 0.464329", \
                  "0.289612, 0.29915, 0.317244, 0.345934, 0.401162, 0.509138", \
                  "0.393461, 0.403237, 0.421697, 0.450831, 0.506466, 0.615167", \
                  "0.571657, 0.582489, 0.602325, 0.632538, 0.689021, 0.797901");
        }
        rise_transition (delay_grid) {
          values ("0.0806036, 0.0906823, 0.11184, 0.148329, 0.222983, 0.374889", \
                  "0.0805676, 0.0906032, 0.111808, 0.148166, 0.222925, 0.374792", \
                  "0.0805133, 0.0906593, 0.111816, 0.148188, 0.222895, 0.374744", \
                  "0.0808092, 0.0908373, 0.111942, 0.148331, 0.222963, 0.374736", \
                  "0.0846594, 0.0942469, 0.114575, 0.150123, 0.223734, 0.374951", \
                  "0.100554, 0.108778, 0.127131, 0.159789, 0.229821, 0.37719");
        }
        cell_fall (delay_grid) {
          values ("0.221382, 0.232023, 0.251795, 0.28238, 0.340384, 0.453778", \
                  "0.228814, 0.239491, 0.259358, 0.290059, 0.348147, 0.461521", \
                  "0.245918, 0.256555, 0.276413, 0.307214, 0.365528, 0.479019", \
                  "0.285174, 0.295725, 0.315549, 0.346543, 0.405299, 0.519308", \
                  "0.370977, 0.381868, 0.402239, 0.434076, 0.493678, 0.608406", \
                  "0.502281, 0.514168, 0.535977, 0.56904, 0.629966, 0.745696");
        }
        fall_transition (delay_grid) {
          values ("0.0882206, 0.0980105, 0.11874, 0.154565, 0.22817, 0.378123", \
                  "0.0881366, 0.0979261, 0.118657, 0.15449, 0.227997, 0.378037", \
                  "0.0881954, 0.0979698, 0.118668, 0.15445, 0.228033, 0.378021", \
                  "0.0885279, 0.0982739, 0.1189, 0.154591, 0.228067, 0.378084", \
                  "0.0936222, 0.103139, 0.12303, 0.157719, 0.229821, 0.378666", \
                  "0.110455, 0.118444, 0.136423, 0.168804, 0.237727, 0.38303");
        }
      }
      internal_power () {
        related_pin : "D0";
        rise_power (energy_grid) {
          values ("0.0107556, 0.0108608, 0.011002, 0.0111366, 0.0112549, 0.0113361", \
                  "0.0106768, 0.0107808, 0.0109252, 0.0110658, 0.0111914, 0.0112734", \
                  "0.0105085, 0.0106079, 0.0107486, 0.010891, 0.0110272, 0.0111246", \
                  "0.0102456, 0.0103348, 0.0104633, 0.0106028, 0.0107575, 0.0108939", \
                  "0.0100351, 0.0101201, 0.0102424, 0.010381, 0.0105542, 0.0107321", \
                  "0.0103067, 0.0103776, 0.0104858, 0.0106165, 0.0107932, 0.0109839");
        }
        fall_power (energy_grid) {
          values ("0.0164129, 0.0165088, 0.0166422, 0.0167606, 0.0168661, 0.0169514", \
                  "0.0163205, 0.0164187, 0.0165552, 0.0166772, 0.0167874, 0.0168739", \
                  "0.0161608, 0.0162548, 0.0163864, 0.0165133, 0.0166342, 0.0167314", \
                  "0.01593, 0.0160127, 0.0161361, 0.0162669, 0.0164137, 0.0165524", \
                  "0.0157561, 0.0158304, 0.0159483, 0.0160841, 0.0162579, 0.0164555", \
                  "0.016053, 0.0161102, 0.0162077, 0.016329, 0.0164919, 0.0166881");
        }
      }
      internal_power () {
        related_pin : "KI";
        rise_power (energy_grid) {
          values ("0.00590382, 0.0060101, 0.00615111, 0.00625989, 0.00631165, 0.00629834", \
                  "0.00573307, 0.00584112, 0.00598548, 0.00610629, 0.00616992, 0.00616201", \
                  "0.00552874, 0.00562855, 0.00576587, 0.0058886, 0.00597356, 0.00598818", \
                  "0.00522731, 0.00531269, 0.00543078, 0.00555165, 0.00567205, 0.00575181", \
                  "0.0048568, 0.00493829, 0.00505637, 0.00518841, 0.00534721, 0.00550506", \
                  "0.00497831, 0.00504816, 0.00515818, 0.00528336, 0.00545068, 0.00561959");
        }
        fall_power (energy_grid) {
          values ("0.0218181, 0.0219075, 0.0220148, 0.0220767, 0.0220848, 0.0220716", \
                  "0.0216764, 0.0217689, 0.0218834, 0.0219584, 0.0219778, 0.0219619", \
                  "0.0215265, 0.021613, 0.0217283, 0.021814, 0.0218574, 0.0218613", \
                  "0.0212791, 0.0213538, 0.0214625, 0.0215684, 0.0216634, 0.0217266", \
                  "0.0209938, 0.0210662, 0.0211772, 0.0213005, 0.0214469, 0.0215984", \
                  "0.0211329, 0.0211931, 0.0212896, 0.0214082, 0.0215653, 0.0217181");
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
          values ("0.210582, 0.220263, 0.238526, 0.267359, 0.32265, 0.43077", \
                  "0.217632, 0.227287, 0.245598, 0.274436, 0.329769, 0.437937", \
                  "0.235945, 0.245565, 0.263807, 0.292679, 0.348045, 0.456364", \
                  "0.28285, 0.292393, 0.310547, 0.339413, 0.394997, 0.503621", \
                  "0.395992, 0.405785, 0.424232, 0.453198, 0.508786, 0.617665", \
                  "0.577396, 0.588294, 0.607949, 0.637834, 0.693938, 0.802686");
        }
        rise_transition (delay_grid) {
          values ("0.0809459, 0.0910548, 0.112228, 0.148625, 0.223289, 0.37535", \
                  "0.080897, 0.0909874, 0.112173, 0.148657, 0.223336, 0.374956", \
                  "0.0808824, 0.0910267, 0.112146, 0.148597, 0.223243, 0.375112", \
                  "0.0810469, 0.0911627, 0.112212, 0.148573, 0.223106, 0.375055", \
                  "0.0858565, 0.0952729, 0.115364, 0.150636, 0.22415, 0.375063", \
                  "0.106485, 0.11378, 0.130714, 0.162286, 0.231341, 0.378976");
        }
        cell_fall (delay_grid) {
          values ("0.21768, 0.22842, 0.248453, 0.27955, 0.338455, 0.452856", \
                  "0.223666, 0.234398, 0.254453, 0.285582, 0.344516, 0.458912", \
                  "0.24057, 0.251266, 0.271254, 0.302395, 0.361416, 0.475862", \
                  "0.284673, 0.295279, 0.315229, 0.346433, 0.405656, 0.520447", \
                  "0.383497, 0.394352, 0.414687, 0.446468, 0.506027, 0.621144", \
                  "0.525834, 0.537501, 0.558849, 0.591267, 0.651526, 0.767097");
        }
        fall_transition (delay_grid) {
          values ("0.0885573, 0.098321, 0.119045, 0.154818, 0.228402, 0.378593", \
                  "0.0884869, 0.0982556, 0.118952, 0.15476, 0.22835, 0.378475", \
                  "0.0884836, 0.0982098, 0.118934, 0.154723, 0.228291, 0.378286", \
                  "0.08872, 0.0984817, 0.11913, 0.154815, 0.228289, 0.378256", \
                  "0.0950469, 0.104087, 0.123733, 0.158197, 0.230133, 0.378878", \
                  "0.115056, 0.122213, 0.139073, 0.170369, 0.238835, 0.384584");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.220717, 0.230415, 0.248687, 0.277259, 0.331849, 0.438952", \
                  "0.227761, 0.237471, 0.255781, 0.284446, 0.339163, 0.446411", \
                  "0.24572, 0.255326, 0.273546, 0.302244, 0.357151, 0.464606", \
                  "0.289879, 0.299413, 0.31748, 0.346188, 0.401371, 0.509368", \
                  "0.393884, 0.403641, 0.422086, 0.451195, 0.506817, 0.615516", \
                  "0.572275, 0.583083, 0.602883, 0.633028, 0.689481, 0.798308");
        }
        rise_transition (delay_grid) {
          values ("0.0809334, 0.0909817, 0.112178, 0.148672, 0.223326, 0.375292", \
                  "0.0808299, 0.0909264, 0.112124, 0.148599, 0.223257, 0.375057", \
                  "0.0808511, 0.0909333, 0.11213, 0.14849, 0.223221, 0.374985", \
                  "0.0810885, 0.0911854, 0.112303, 0.148694, 0.223222, 0.374879", \
                  "0.0850009, 0.0945853, 0.11495, 0.150464, 0.224153, 0.375219", \
                  "0.100882, 0.109076, 0.127355, 0.160067, 0.230119, 0.377523");
        }
        cell_fall (delay_grid) {
          values ("0.221711, 0.232355, 0.252101, 0.282676, 0.340678, 0.45407", \
                  "0.229141, 0.239827, 0.259655, 0.290357, 0.348439, 0.461817", \
                  "0.246263, 0.256894, 0.276726, 0.307515, 0.365817, 0.479308", \
                  "0.285518, 0.296044, 0.315857, 0.346842, 0.405588, 0.519625", \
                  "0.371315, 0.38219, 0.402541, 0.434362, 0.493964, 0.608703", \
                  "0.502658, 0.514522, 0.536312, 0.569341, 0.630268, 0.745978");
        }
        fall_transition (delay_grid) {
          values ("0.0885488, 0.0982989, 0.119065, 0.154907, 0.228505, 0.37852", \
                  "0.088499, 0.0982332, 0.118975, 0.154814, 0.228389, 0.378435", \
                  "0.0885176, 0.0982551, 0.119012, 0.154768, 0.228262, 0.378384", \
                  "0.088853, 0.0985991, 0.119252, 0.154926, 0.228399, 0.378444", \
                  "0.0939541, 0.103448, 0.123336, 0.158013, 0.230226, 0.379009", \
                  "0.11076, 0.118755, 0.136837, 0.169117, 0.238066, 0.383237");
        }
      }
      internal_power () {
        related_pin : "D1";
        rise_power (energy_grid) {
          values ("0.010773, 0.0108779, 0.0110195, 0.0111537, 0.0112736, 0.0113541", \
                  "0.0106942, 0.0107978, 0.0109425, 0.011083, 0.0112075, 0.0112912", \
                  "0.0105258, 0.010625, 0.0107656, 0.0109081, 0.0110446, 0.011142", \
                  "0.0102625, 0.0103515, 0.0104801, 0.0106197, 0.0107746, 0.0109114", \
                  "0.0100516, 0.0101366, 0.0102588, 0.0103979, 0.0105705, 0.0107492", \
                  "0.0103225, 0.0103931, 0.010502, 0.0106331, 0.010809, 0.0110006");
        }
        fall_power (energy_grid) {
          values ("0.0164523, 0.0165492, 0.0166816, 0.0168009, 0.0169066, 0.0169927", \
                  "0.0163615, 0.0164594, 0.0165936, 0.0167174, 0.0168271, 0.0169159", \
                  "0.0162006, 0.0162944, 0.016426, 0.0165532, 0.0166739, 0.0167709", \
                  "0.0159691, 0.0160519, 0.0161754, 0.0163068, 0.0164527, 0.0165922", \
                  "0.0157952, 0.0158691, 0.0159877, 0.0161227, 0.016297, 0.016497", \
                  "0.0160904, 0.0161491, 0.0162455, 0.016367, 0.0165314, 0.0167276");
        }
      }
      internal_power () {
        related_pin : "KI";
        rise_power (energy_grid) {
          values ("0.00601003, 0.00611346, 0.00625589, 0.00636392, 0.00641454, 0.00640213", \
                  "0.00583797, 0.00594547, 0.00609001, 0.00620948, 0.00627336, 0.006267", \
                  "0.00563256, 0.00573201, 0.00586802, 0.00599152, 0.00607638, 0.00609383", \
                  "0.00532886, 0.00541387, 0.00553199, 0.00565453, 0.00577443, 0.00585559", \
                  "0.00495281, 0.00503576, 0.00515381, 0.00528825, 0.00544838, 0.00560838", \
                  "0.00507088, 0.0051418, 0.00525208, 0.00537915, 0.005548, 0.00571969");
        }
        fall_power (energy_grid) {
          values ("0.0218589, 0.0219496, 0.022053, 0.022116, 0.0221246, 0.0221117", \
                  "0.021717, 0.0218102, 0.0219236, 0.021999, 0.0220179, 0.0220051", \
                  "0.0215681, 0.0216547, 0.0217676, 0.021855, 0.0218967, 0.0219007", \
                  "0.0213195, 0.0213938, 0.0215026, 0.0216083, 0.0217036, 0.02177", \
                  "0.0210331, 0.0211062, 0.0212173, 0.0213396, 0.0214867, 0.0216379", \
                  "0.0211707, 0.021232, 0.0213286, 0.0214479, 0.0216047, 0.02176");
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
          values ("0.280305, 0.305183, 0.352595, 0.428587, 0.576857, 0.869881", \
                  "0.286254, 0.311166, 0.358581, 0.4346, 0.5829, 0.875906", \
                  "0.303174, 0.328025, 0.375384, 0.451427, 0.599793, 0.892843", \
                  "0.347308, 0.372077, 0.419374, 0.495456, 0.64404, 0.937432", \
                  "0.447119, 0.472025, 0.51951, 0.59569, 0.744449, 1.03817", \
                  "0.592835, 0.618212, 0.666066, 0.742466, 0.891193, 1.18473");
        }
        rise_transition (delay_grid) {
          values ("0.0371461, 0.0493333, 0.0740883, 0.115441, 0.198387, 0.364619", \
                  "0.0371663, 0.0493374, 0.0740814, 0.115427, 0.198341, 0.364575", \
                  "0.0371533, 0.0493504, 0.0740863, 0.115421, 0.19834, 0.364566", \
                  "0.0371617, 0.049332, 0.0740336, 0.115416, 0.19832, 0.364565", \
                  "0.0376634, 0.0496681, 0.0742187, 0.115476, 0.198326, 0.364547", \
                  "0.0393135, 0.0509825, 0.0751522, 0.116068, 0.198716, 0.364299");
        }
        cell_fall (delay_grid) {
          values ("0.284214, 0.310362, 0.360833, 0.442589, 0.60323, 0.921681", \
                  "0.291252, 0.317382, 0.367897, 0.449691, 0.610324, 0.928798", \
                  "0.309555, 0.33562, 0.386083, 0.467902, 0.62865, 0.947177", \
                  "0.356473, 0.38245, 0.432834, 0.514594, 0.675494, 0.994351", \
                  "0.470415, 0.496494, 0.546824, 0.628498, 0.789372, 1.10843", \
                  "0.656301, 0.68276, 0.733295, 0.814914, 0.975437, 1.29405");
        }
        fall_transition (delay_grid) {
          values ("0.0428078, 0.0557825, 0.0815591, 0.124774, 0.211111, 0.384126", \
                  "0.0427975, 0.0557785, 0.0816696, 0.124741, 0.211272, 0.384096", \
                  "0.0427929, 0.0557626, 0.0816656, 0.124763, 0.211136, 0.384185", \
                  "0.0427943, 0.0557632, 0.0816672, 0.124779, 0.211264, 0.383855", \
                  "0.0430895, 0.0559745, 0.0817476, 0.124779, 0.211201, 0.383987", \
                  "0.044587, 0.0571034, 0.0825384, 0.125277, 0.211292, 0.384219");
        }
      }
      timing () {
        related_pin : "D1";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.280725, 0.305622, 0.353024, 0.429018, 0.577291, 0.87033", \
                  "0.2867, 0.311588, 0.359011, 0.435039, 0.58333, 0.876395", \
                  "0.303604, 0.328454, 0.37581, 0.451838, 0.600222, 0.89329", \
                  "0.347733, 0.372492, 0.419798, 0.495883, 0.644465, 0.937867", \
                  "0.44755, 0.472453, 0.519903, 0.596115, 0.744867, 1.03863", \
                  "0.593295, 0.618661, 0.666518, 0.742863, 0.891659, 1.18518");
        }
        rise_transition (delay_grid) {
          values ("0.0372494, 0.0493892, 0.0740955, 0.11548, 0.198242, 0.364651", \
                  "0.0372334, 0.0494308, 0.0741055, 0.115414, 0.198404, 0.364565", \
                  "0.0371854, 0.0494112, 0.0741266, 0.115482, 0.198408, 0.364625", \
                  "0.0372304, 0.0493889, 0.0741123, 0.115483, 0.19845, 0.364629", \
                  "0.0376513, 0.0497668, 0.074268, 0.115538, 0.198238, 0.364623", \
                  "0.0393543, 0.0510463, 0.0752164, 0.116132, 0.198763, 0.364378");
        }
        cell_fall (delay_grid) {
          values ("0.284658, 0.310796, 0.361304, 0.443037, 0.603658, 0.922169", \
                  "0.291695, 0.317815, 0.36834, 0.450139, 0.610802, 0.929256", \
                  "0.309997, 0.336062, 0.386531, 0.46835, 0.629107, 0.947594", \
                  "0.356911, 0.382889, 0.433252, 0.51504, 0.675944, 0.994803", \
                  "0.47086, 0.496936, 0.54727, 0.628945, 0.789815, 1.10888", \
                  "0.656783, 0.683236, 0.733755, 0.815365, 0.975883, 1.2945");
        }
        fall_transition (delay_grid) {
          values ("0.0428752, 0.0558587, 0.0817367, 0.124848, 0.211351, 0.383986", \
                  "0.0428651, 0.0558448, 0.0817409, 0.124826, 0.211207, 0.384077", \
                  "0.0428605, 0.0558328, 0.0817368, 0.124832, 0.211248, 0.383937", \
                  "0.0428614, 0.055839, 0.0817683, 0.124838, 0.211339, 0.383972", \
                  "0.0431548, 0.0560394, 0.0818168, 0.124865, 0.211232, 0.38406", \
                  "0.0446485, 0.0571694, 0.0825935, 0.125304, 0.211324, 0.384301");
        }
      }
      timing () {
        related_pin : "KI";
        timing_sense : negative_unate;
        cell_rise (delay_grid) {
          values ("0.295008, 0.321873, 0.372831, 0.454488, 0.614205, 0.930604", \
                  "0.302453, 0.329354, 0.380394, 0.462163, 0.62193, 0.938386", \
                  "0.319629, 0.346483, 0.397505, 0.479382, 0.639368, 0.955894", \
                  "0.358988, 0.385689, 0.436689, 0.518737, 0.679149, 0.996313", \
                  "0.446244, 0.473217, 0.524471, 0.606816, 0.767756, 1.08548", \
                  "0.581196, 0.608886, 0.661081, 0.744254, 0.905933, 1.22388");
        }
        rise_transition (delay_grid) {
          values ("0.0355077, 0.0481082, 0.0732012, 0.115118, 0.199046, 0.367469", \
                  "0.0354494, 0.0480955, 0.0731808, 0.115114, 0.199051, 0.367306", \
                  "0.0354799, 0.0480314, 0.0731496, 0.115088, 0.198907, 0.367461", \
                  "0.035508, 0.0480343, 0.0731677, 0.1151, 0.198984, 0.367423", \
                  "0.035608, 0.0481505, 0.073153, 0.115075, 0.199036, 0.367007", \
                  "0.036898, 0.0492921, 0.0740499, 0.115544, 0.199231, 0.366731");
        }
        cell_fall (delay_grid) {
          values ("0.294777, 0.320954, 0.371431, 0.45296, 0.612992, 0.930615", \
                  "0.301815, 0.327992, 0.378509, 0.460131, 0.620246, 0.93789", \
                  "0.319766, 0.345842, 0.39627, 0.477895, 0.638212, 0.956033", \
                  "0.363948, 0.38992, 0.440217, 0.521851, 0.68246, 1.00087", \
                  "0.468866, 0.49499, 0.545391, 0.627189, 0.788105, 1.10714", \
                  "0.650892, 0.677588, 0.728684, 0.810909, 0.972001, 1.29057");
        }
        fall_transition (delay_grid) {
          values ("0.0429076, 0.0558647, 0.081743, 0.124865, 0.211156, 0.383888", \
                  "0.04287, 0.0558585, 0.0817349, 0.124857, 0.211138, 0.383908", \
                  "0.0428696, 0.0558568, 0.0817332, 0.12486, 0.211137, 0.383993", \
                  "0.0428613, 0.0558528, 0.0817229, 0.124858, 0.211161, 0.38397", \
                  "0.0429503, 0.0559165, 0.0817093, 0.124768, 0.211127, 0.384022", \
                  "0.0443413, 0.0569492, 0.0824205, 0.125118, 0.210971, 0.383646");
        }
      }
    }
  }
}
