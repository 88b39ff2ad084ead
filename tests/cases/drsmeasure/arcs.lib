/* arcs: a small hand-written library for drsmeasure arcs, with made-up values */
library (arcs) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.6;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (slew_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.32");
    index_2 ("0.002, 0.01, 0.04");
  }
  lu_table_template (load_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.002, 0.01, 0.04");
    index_2 ("0.02, 0.08, 0.32");
  }
  cell (arc_aoi21) {
    area : 7.2576;
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!((A1 & A2) | B)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (slew_load) {
          values ("0.060, 0.110, 0.290", \
                  "0.080, 0.135, 0.320", \
                  "0.130, 0.200, 0.400");
        }
        rise_transition (slew_load) {
          values ("0.030, 0.080, 0.250", \
                  "0.045, 0.095, 0.270", \
                  "0.110, 0.150, 0.320");
        }
        cell_fall (slew_load) {
          values ("0.030, 0.055, 0.150", \
                  "0.042, 0.070, 0.168", \
                  "0.075, 0.110, 0.215");
        }
        fall_transition (slew_load) {
          values ("0.015, 0.040, 0.120", \
                  "0.025, 0.050, 0.135", \
                  "0.060, 0.080, 0.170");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A1 & !A2";
        cell_rise (load_slew) {
          values ("0.050, 0.070, 0.120", \
                  "0.100, 0.125, 0.190", \
                  "0.270, 0.300, 0.380");
        }
        rise_transition (load_slew) {
          values ("0.028, 0.042, 0.105", \
                  "0.075, 0.090, 0.145", \
                  "0.240, 0.260, 0.310");
        }
        cell_fall (load_slew) {
          values ("0.025, 0.036, 0.068", \
                  "0.050, 0.064, 0.102", \
                  "0.140, 0.158, 0.205");
        }
        fall_transition (load_slew) {
          values ("0.014, 0.023, 0.058", \
                  "0.038, 0.047, 0.076", \
                  "0.115, 0.130, 0.165");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "!A1 & A2";
        cell_rise (load_slew) {
          index_1 ("0.001, 0.01, 0.05");
          index_2 ("0.01, 0.1, 0.4");
          values ("0.030, 0.060, 0.150", \
                  "0.085, 0.150, 0.250", \
                  "0.340, 0.400, 0.520");
        }
        rise_transition (load_slew) {
          index_1 ("0.001, 0.01, 0.05");
          index_2 ("0.01, 0.1, 0.4");
          values ("0.020, 0.040, 0.120", \
                  "0.070, 0.100, 0.160", \
                  "0.290, 0.310, 0.360");
        }
        cell_fall (load_slew) {
          index_1 ("0.001, 0.01, 0.05");
          index_2 ("0.01, 0.1, 0.4");
          values ("0.016, 0.030, 0.075", \
                  "0.045, 0.070, 0.115", \
                  "0.165, 0.180, 0.230");
        }
        fall_transition (load_slew) {
          index_1 ("0.001, 0.01, 0.05");
          index_2 ("0.01, 0.1, 0.4");
          values ("0.010, 0.020, 0.062", \
                  "0.035, 0.052, 0.082", \
                  "0.140, 0.150, 0.185");
        }
      }
    }
  }
}
