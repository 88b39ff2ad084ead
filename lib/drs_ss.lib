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
      capacitance : 0.00355246;
      rise_capacitance : 0.00354822;
      fall_capacitance : 0.00355669;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00111131, -0.00114143, -0.00116521, -0.00118201, -0.00119507, -0.00120458");
        }
        fall_power (energy_slew) {
          values ("0.0021496, 0.00212469, 0.00211517, 0.00210861, 0.00210432, 0.00210264");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00358453;
      rise_capacitance : 0.00357496;
      fall_capacitance : 0.00359409;
      internal_power () {
        rise_power (energy_slew) {
          values ("-0.00159069, -0.00167221, -0.00173262, -0.00177167, -0.0018011, -0.00182362");
        }
        fall_power (energy_slew) {
          values ("0.00226436, 0.00226843, 0.00227402, 0.00227188, 0.00224696, 0.00222921");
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
          values ("0.154264, 0.166773, 0.188982, 0.222586, 0.286178, 0.410463", \
                  "0.161327, 0.173802, 0.195973, 0.229625, 0.293233, 0.417524", \
                  "0.180091, 0.192439, 0.214436, 0.248007, 0.311708, 0.43611", \
                  "0.227792, 0.239967, 0.261724, 0.295187, 0.358994, 0.483761", \
                  "0.330408, 0.343251, 0.365571, 0.399257, 0.463182, 0.587848", \
                  "0.483321, 0.499126, 0.524344, 0.559316, 0.623103, 0.747532");
        }
        rise_transition (delay_grid) {
          values ("0.0489495, 0.060899, 0.0855334, 0.127699, 0.214092, 0.389069", \
                  "0.048902, 0.060863, 0.0855295, 0.127656, 0.214038, 0.389021", \
                  "0.0488807, 0.0608082, 0.0855238, 0.127588, 0.213943, 0.388914", \
                  "0.0491441, 0.0610836, 0.0856164, 0.127778, 0.21394, 0.388858", \
                  "0.0578345, 0.0681366, 0.0906623, 0.13104, 0.21551, 0.389218", \
                  "0.0820121, 0.0902273, 0.108266, 0.142921, 0.222086, 0.392848");
        }
        cell_fall (delay_grid) {
          values ("0.182138, 0.195461, 0.21822, 0.251082, 0.310838, 0.425369", \
                  "0.187679, 0.200948, 0.223638, 0.256559, 0.316327, 0.430839", \
                  "0.204419, 0.217532, 0.240046, 0.272868, 0.332666, 0.447252", \
                  "0.249085, 0.261992, 0.28431, 0.31705, 0.37702, 0.491871", \
                  "0.346503, 0.360005, 0.383026, 0.416522, 0.477201, 0.592391", \
                  "0.484428, 0.500261, 0.52578, 0.560847, 0.622344, 0.738046");
        }
        fall_transition (delay_grid) {
          values ("0.0529695, 0.0635565, 0.0847562, 0.120527, 0.193677, 0.343307", \
                  "0.0528992, 0.0634892, 0.0846887, 0.120419, 0.193543, 0.343213", \
                  "0.0528846, 0.0634798, 0.0846872, 0.120474, 0.193527, 0.34312", \
                  "0.053075, 0.0636906, 0.0849207, 0.120586, 0.193541, 0.343049", \
                  "0.0610482, 0.0707075, 0.0906365, 0.124775, 0.195884, 0.343732", \
                  "0.0836172, 0.0916541, 0.108042, 0.138225, 0.204856, 0.349541");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_grid) {
          values ("0.152569, 0.165023, 0.187152, 0.220766, 0.284451, 0.408981", \
                  "0.160909, 0.173353, 0.195463, 0.229071, 0.292772, 0.417242", \
                  "0.180704, 0.193081, 0.215108, 0.248666, 0.312379, 0.436922", \
                  "0.22678, 0.238978, 0.26087, 0.29437, 0.358265, 0.48303", \
                  "0.324347, 0.337282, 0.359743, 0.393523, 0.457414, 0.582275", \
                  "0.477875, 0.493235, 0.518353, 0.553857, 0.618387, 0.743117");
        }
        rise_transition (delay_grid) {
          values ("0.048913, 0.0608716, 0.0854572, 0.127721, 0.214001, 0.389", \
                  "0.0488735, 0.0608407, 0.0854997, 0.127659, 0.213995, 0.388918", \
                  "0.0488691, 0.0608213, 0.0854987, 0.127562, 0.213892, 0.388866", \
                  "0.0490836, 0.0610067, 0.0856417, 0.12766, 0.213974, 0.388851", \
                  "0.0556309, 0.0666286, 0.0896363, 0.130165, 0.214937, 0.389062", \
                  "0.0746693, 0.0840408, 0.104119, 0.140934, 0.22124, 0.391998");
        }
        cell_fall (delay_grid) {
          values ("0.174918, 0.188098, 0.210696, 0.243548, 0.303408, 0.418164", \
                  "0.183135, 0.196312, 0.218889, 0.251718, 0.311578, 0.426282", \
                  "0.201588, 0.214714, 0.237219, 0.270037, 0.329909, 0.444634", \
                  "0.242761, 0.255748, 0.278166, 0.310994, 0.371008, 0.485917", \
                  "0.328625, 0.342249, 0.365432, 0.398947, 0.459519, 0.574686", \
                  "0.45581, 0.471574, 0.497411, 0.533202, 0.595592, 0.71161");
        }
        fall_transition (delay_grid) {
          values ("0.0529187, 0.0635063, 0.0847016, 0.120445, 0.193586, 0.343225", \
                  "0.0528762, 0.0634622, 0.0846473, 0.120448, 0.193509, 0.343111", \
                  "0.0528776, 0.0634603, 0.0846952, 0.120447, 0.193481, 0.343074", \
                  "0.0530225, 0.0636342, 0.0848066, 0.120456, 0.193504, 0.343063", \
                  "0.0594165, 0.0693904, 0.0895798, 0.12395, 0.195214, 0.343561", \
                  "0.0770271, 0.0861709, 0.10469, 0.136409, 0.204096, 0.348552");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_grid) {
          values ("0.00502716, 0.00513958, 0.00529886, 0.00544633, 0.00555262, 0.0056103", \
                  "0.00494842, 0.00505914, 0.00521761, 0.00536879, 0.00548175, 0.00554196", \
                  "0.00480704, 0.00490888, 0.00505068, 0.00519523, 0.00531801, 0.00539326", \
                  "0.00459581, 0.00467449, 0.00479124, 0.00492347, 0.00506265, 0.00517854", \
                  "0.00449479, 0.00455812, 0.00465179, 0.00477165, 0.00491455, 0.00506046", \
                  "0.00484948, 0.00488621, 0.00495596, 0.00505442, 0.0051789, 0.00532537");
        }
        fall_power (energy_grid) {
          values ("0.00920738, 0.00933886, 0.00951662, 0.00966739, 0.00978035, 0.00984928", \
                  "0.00910052, 0.00923081, 0.00940776, 0.00956145, 0.00967771, 0.00974796", \
                  "0.00894746, 0.00906748, 0.00923086, 0.00937959, 0.00950235, 0.00958137", \
                  "0.00877216, 0.00886779, 0.00900244, 0.00913985, 0.00928129, 0.0093951", \
                  "0.00864586, 0.00871887, 0.00882933, 0.00896168, 0.00912322, 0.00928706", \
                  "0.00896777, 0.0090105, 0.00908727, 0.00919027, 0.00933375, 0.00950385");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_grid) {
          values ("0.0045134, 0.00462236, 0.00477714, 0.00492577, 0.00504861, 0.00513373", \
                  "0.0044211, 0.00453043, 0.00468423, 0.00483492, 0.00495965, 0.00504518", \
                  "0.00433053, 0.00443455, 0.00458001, 0.00472634, 0.00485449, 0.0049475", \
                  "0.00420218, 0.00428704, 0.00441425, 0.00455458, 0.00469671, 0.00481506", \
                  "0.00407635, 0.00414664, 0.0042498, 0.0043748, 0.00452501, 0.00467503", \
                  "0.00427053, 0.0043166, 0.00439446, 0.00449947, 0.0046301, 0.00478275");
        }
        fall_power (energy_grid) {
          values ("0.00927765, 0.00940267, 0.00957262, 0.0097237, 0.00985479, 0.00995254", \
                  "0.00921226, 0.00933709, 0.00950642, 0.00965967, 0.00979149, 0.00988953", \
                  "0.00915441, 0.0092751, 0.00943867, 0.00958913, 0.00972375, 0.00982565", \
                  "0.00907233, 0.00917664, 0.00932396, 0.00947081, 0.0096186, 0.00974075", \
                  "0.00895705, 0.00903725, 0.00915978, 0.00930018, 0.00946615, 0.00962646", \
                  "0.00912413, 0.00917724, 0.00926603, 0.00937891, 0.00953022, 0.00970488");
        }
      }
    }
  }
}
