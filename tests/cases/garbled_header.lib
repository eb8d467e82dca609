/* ------------------------------------------------------------------
   garbled_header.lib : Liberty header with a time_unit line lacking its colon
   ------------------------------------------------------------------ */
library (nokit_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit "1ns";
  voltage_unit : "1V";
  default_max_capacitance : 0.3;
  default_max_transition : 2.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (nokit_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : nokit_typ_1p20V_25C;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 2.5");
    index_2 ("0.001, 0.3");
  }
  cell (nokit_dff) {
    area : 10;
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CK";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
    }
  }
  cell (nokit_oneline) {
    pin (Q) { direction : output; }
  }
  cell (nokit_open) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
      }
    }
