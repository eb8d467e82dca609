/* undac_typ_1p20V_25C_aged10y.lib : written by the undac Liberty writer from make sample (characterize_cells -cells 'sg13g2_dfrbp_1' -corners typ_1p20V_25C -conditions 'fresh aged10y' -withheld skip -leave '{RESET_B CLK removal_rising} {RESET_B RESET_B min_pulse_width}') */
/* inputs 538b357284df530ee5702ab8c0668f952dae15ebf47f5564fe8322e315535ba2 : netlists, cell descriptions, deck template, kit model files */
/* sources 7584da734921dfa5aeea37427d265977a4497440936b6374246d26f37613f0c3 : measurement code undac/cell.tcl, undac/characterise.tcl, undac/constraint.tcl, undac/delay.tcl, undac/duty.tcl, undac/kit.tcl, undac/leakage.tcl, undac/model.tcl, undac/netlist.tcl, undac/passive.tcl, undac/pulse.tcl, undac/search.tcl, undac/session.tcl, undac/spice.tcl */
/* ----------------------------------------------------------------------------
   corner               typ_1p20V_25C (mos_tt, 1.20 V, 25 C)
   condition            aged10y
   stress years         10
   stress supply        1.200 V
   stress temperature   125.0 C
   model                A 800 um^-2, B 300 um^-2
                        A and B are the example values, illustrative and not fitted to SG13G2 silicon
   probabilities        sg13g2_dfrbp_1: CLK 0.5, D 0.5, RESET_B 1.0
   ----------------------------------------------------------------------------
   Withheld arcs: left out of this file. The sessions of sg13g2_dfrbp_1 did
   not run them (characterize_cells -withheld skip).

   cell            pin      related pin  timing type      reason
   sg13g2_dfrbp_1  D        CLK          hold_rising      fall_constraint 2.50 ps above the direct search against a 2.00
                                                          ps bound at 0.703 ns D slew and 1.885 ns CLK slew (fresh, 2 of
                                                          126 cells beyond it); fall_constraint 2.50 ps above the direct
                                                          search against a 2.00 ps bound at 0.4082 ns D slew and 1.885 ns
                                                          CLK slew (aged10y, 2 of 126 cells beyond it)
   sg13g2_dfrbp_1  D        CLK          setup_rising     fall_constraint 2.50 ps above the direct search against a 2.17
                                                          ps bound at 0.2 ns D slew and 0.703 ns CLK slew (fresh, 1 of 126
                                                          cells beyond it); within the bound at every cell (aged10y)
   sg13g2_dfrbp_1  RESET_B  CLK          removal_rising   not run in these sessions, which leave it out
                                                          (characterize_cells -leave) to keep their time in bounds; a
                                                          library of the corner made without -leave measures it
   sg13g2_dfrbp_1  RESET_B  RESET_B      min_pulse_width  not run in these sessions, which leave it out
                                                          (characterize_cells -leave) to keep their time in bounds; a
                                                          library of the corner made without -leave measures it
   ---------------------------------------------------------------------------- */
library (undac_typ_1p20V_25C_aged10y) {
  comment : "undac aged10y tables of typ_1p20V_25C from ngspice, 10 years at 1.200 V and 125.0 C";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map (VDD, 1.20);
  voltage_map (VSS, 0);
  operating_conditions (undac_typ_1p20V_25C_aged10y) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : undac_typ_1p20V_25C_aged10y;
  lu_table_template (undac_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (undac_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (undac_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1, 0.2, 0.3, 0.51636, 0.8897, 1.263, 2.5074");
    index_2 ("0.0186, 0.0593, 0.1, 0.2, 0.3, 0.51636, 0.8897, 1.263, 1.885, 2.5074");
  }
  lu_table_template (undac_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1, 0.2, 0.3, 0.51636, 0.8897, 1.263, 2.5074");
  }
  power_lut_template (undac_passive) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_footprint : "dfrbp";
    cell_leakage_power : 400.121;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 343.289;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 342.975;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 324.693;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 324.379;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 335.737;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 501.322;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 475.66;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 440.29;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 355.429;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 482.791;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 396.685;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 478.194;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (undac_delay) {
          values ( \
            "0.187822, 0.207258, 0.224505, 0.258306, 0.304887, 0.381539, 0.509638, 0.723008, 1.07855", \
            "0.221119, 0.240615, 0.257904, 0.291731, 0.338254, 0.414857, 0.542937, 0.756298, 1.11184", \
            "0.247681, 0.267202, 0.284536, 0.318577, 0.365499, 0.441945, 0.570035, 0.783397, 1.13893", \
            "0.286933, 0.306438, 0.323742, 0.357666, 0.404323, 0.481268, 0.608747, 0.822034, 1.17755", \
            "0.341377, 0.360892, 0.378219, 0.412236, 0.459155, 0.535902, 0.664508, 0.875353, 1.23056", \
            "0.413776, 0.433305, 0.450597, 0.484586, 0.531436, 0.607868, 0.736292, 0.9482, 1.30092", \
            "0.505131, 0.524783, 0.542037, 0.575934, 0.622729, 0.698858, 0.826789, 1.03889, 1.39224" \
          );
        }
        rise_transition (undac_delay) {
          values ( \
            "0.0190213, 0.0393287, 0.0621488, 0.109289, 0.175533, 0.285352, 0.469508, 0.776645, 1.28863", \
            "0.0190542, 0.0394255, 0.0622533, 0.109412, 0.175624, 0.285419, 0.469542, 0.776673, 1.28865", \
            "0.0190763, 0.0394271, 0.0622521, 0.109407, 0.175723, 0.285556, 0.46964, 0.776708, 1.28869", \
            "0.0190962, 0.0394147, 0.0622251, 0.109428, 0.17569, 0.285613, 0.469963, 0.776849, 1.28885", \
            "0.0191327, 0.0394192, 0.0622788, 0.109421, 0.175692, 0.285691, 0.469896, 0.77751, 1.2894", \
            "0.0192649, 0.0395241, 0.062262, 0.109416, 0.175678, 0.285706, 0.470004, 0.777252, 1.29016", \
            "0.0199846, 0.0398322, 0.0624568, 0.109459, 0.175715, 0.2857, 0.470112, 0.777625, 1.28969" \
          );
        }
        cell_fall (undac_delay) {
          values ( \
            "0.166044, 0.182394, 0.195814, 0.221132, 0.255637, 0.312317, 0.407036, 0.564802, 0.827643", \
            "0.199554, 0.215995, 0.229524, 0.255108, 0.289718, 0.346367, 0.441066, 0.598822, 0.861671", \
            "0.225953, 0.242408, 0.255998, 0.28177, 0.317104, 0.374824, 0.469476, 0.627206, 0.890054", \
            "0.263885, 0.28031, 0.293872, 0.319538, 0.354678, 0.41242, 0.506313, 0.663952, 0.92683", \
            "0.314515, 0.330949, 0.34449, 0.370142, 0.405342, 0.463315, 0.557905, 0.712817, 0.97428", \
            "0.376684, 0.393114, 0.406638, 0.432263, 0.467328, 0.524987, 0.619599, 0.773418, 1.03341", \
            "0.447172, 0.463579, 0.477091, 0.502675, 0.53769, 0.59537, 0.689484, 0.844273, 1.10406" \
          );
        }
        fall_transition (undac_delay) {
          values ( \
            "0.0152383, 0.0302056, 0.0458118, 0.0780857, 0.123868, 0.200143, 0.328222, 0.541879, 0.898033", \
            "0.0152559, 0.030296, 0.0459504, 0.0782715, 0.123974, 0.200219, 0.328296, 0.541924, 0.898062", \
            "0.0152721, 0.0302821, 0.0459365, 0.0782736, 0.124134, 0.200428, 0.328468, 0.542037, 0.898095", \
            "0.0152632, 0.0302776, 0.0459411, 0.0783007, 0.124193, 0.200446, 0.328916, 0.542355, 0.898374", \
            "0.0152795, 0.0302926, 0.0459339, 0.0782906, 0.124015, 0.200458, 0.328826, 0.542744, 0.898896", \
            "0.0152709, 0.0302791, 0.0459392, 0.0782118, 0.12415, 0.200479, 0.328959, 0.542757, 0.899942", \
            "0.0152384, 0.0302672, 0.0459006, 0.0781951, 0.124135, 0.20057, 0.328838, 0.543284, 0.900101" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (undac_delay) {
          values ( \
            "0.243148, 0.260296, 0.27395, 0.299445, 0.334058, 0.390793, 0.48551, 0.643261, 0.906092", \
            "0.276469, 0.293686, 0.307452, 0.333213, 0.367963, 0.424669, 0.519361, 0.677108, 0.93994", \
            "0.305185, 0.322392, 0.336147, 0.361835, 0.396683, 0.453477, 0.548115, 0.705838, 0.968659", \
            "0.360397, 0.376732, 0.390231, 0.415787, 0.450826, 0.508366, 0.603024, 0.760793, 1.0237", \
            "0.451494, 0.467835, 0.481343, 0.506895, 0.54189, 0.599453, 0.693985, 0.848803, 1.11122", \
            "0.576767, 0.593131, 0.606633, 0.632168, 0.667059, 0.72444, 0.818229, 0.97231, 1.23198", \
            "0.743526, 0.759921, 0.773419, 0.798914, 0.833692, 0.89081, 0.984016, 1.13778, 1.39731" \
          );
        }
        fall_transition (undac_delay) {
          values ( \
            "0.0176998, 0.0318644, 0.047001, 0.0788295, 0.124346, 0.200411, 0.32833, 0.541902, 0.898036", \
            "0.0177105, 0.0319797, 0.0471921, 0.0790664, 0.12452, 0.200506, 0.328398, 0.541948, 0.89806", \
            "0.0177379, 0.0319961, 0.0471836, 0.0790984, 0.124653, 0.200688, 0.328547, 0.542035, 0.898125", \
            "0.0177355, 0.0320002, 0.0472065, 0.0790809, 0.124686, 0.200921, 0.329164, 0.54243, 0.898357", \
            "0.0177748, 0.0319947, 0.0472059, 0.0790812, 0.124621, 0.200914, 0.32914, 0.543325, 0.899266", \
            "0.0177921, 0.0320336, 0.047191, 0.0790385, 0.124684, 0.200811, 0.328935, 0.543182, 0.900413", \
            "0.017883, 0.0320839, 0.0472284, 0.0791474, 0.12466, 0.200834, 0.329238, 0.543327, 0.900435" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (undac_power) {
          values ( \
            "0.0251243, 0.0253091, 0.0254239, 0.0255561, 0.0256469, 0.0257104, 0.025703, 0.0254868, 0.0248205", \
            "0.0246465, 0.0248307, 0.0249418, 0.0250483, 0.0250887, 0.0251523, 0.0251496, 0.0249466, 0.024298", \
            "0.0245681, 0.0247591, 0.0248842, 0.0250549, 0.0251955, 0.0253423, 0.0253543, 0.0251736, 0.0245509", \
            "0.0247198, 0.0249065, 0.0250221, 0.0251532, 0.0251995, 0.0252903, 0.0251781, 0.0250384, 0.0244776", \
            "0.0254036, 0.0255897, 0.0257079, 0.0258575, 0.0259314, 0.0260535, 0.0261081, 0.0256484, 0.0254346", \
            "0.0272699, 0.027448, 0.0275606, 0.0276984, 0.0277385, 0.027808, 0.0279461, 0.0278723, 0.0276995", \
            "0.0316761, 0.0318332, 0.0319371, 0.0320707, 0.0322153, 0.0321765, 0.0321964, 0.032263, 0.032158" \
          );
        }
        fall_power (undac_power) {
          values ( \
            "0.0252438, 0.0259105, 0.026026, 0.0261358, 0.0261977, 0.026236, 0.0262152, 0.0260115, 0.0254084", \
            "0.0250004, 0.0254996, 0.0256546, 0.0257564, 0.0258, 0.0258489, 0.0258022, 0.0256418, 0.0250565", \
            "0.0251126, 0.0255722, 0.0257401, 0.0259025, 0.0260831, 0.0261794, 0.0261678, 0.0259899, 0.0254251", \
            "0.0254499, 0.0258973, 0.0260643, 0.0262088, 0.0263455, 0.0263478, 0.0261282, 0.0259922, 0.0254831", \
            "0.0265249, 0.0268035, 0.0269308, 0.0270653, 0.0271611, 0.0272317, 0.0271939, 0.0268804, 0.026355", \
            "0.0285461, 0.0288244, 0.0289528, 0.0290777, 0.0291467, 0.0291281, 0.0290652, 0.0289021, 0.0285577", \
            "0.0329269, 0.0332034, 0.033331, 0.0334524, 0.0335478, 0.0335789, 0.0334515, 0.0334075, 0.0330188" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        related_pg_pin : VDD;
        fall_power (undac_power) {
          values ( \
            "0.0336373, 0.0342087, 0.034329, 0.0344519, 0.0345221, 0.0345703, 0.0346124, 0.0345968, 0.0343451", \
            "0.0332583, 0.0336842, 0.0338245, 0.0339511, 0.0340584, 0.0341043, 0.0341446, 0.034127, 0.0338721", \
            "0.0331335, 0.033536, 0.0336872, 0.0338409, 0.0339676, 0.0340003, 0.0340287, 0.034013, 0.0337516", \
            "0.0331782, 0.0335999, 0.033751, 0.0338922, 0.033997, 0.0339517, 0.0339313, 0.0339187, 0.0336469", \
            "0.0340178, 0.0343492, 0.0345106, 0.0346623, 0.0347696, 0.0347778, 0.0347082, 0.0347147, 0.0344806", \
            "0.0364079, 0.036672, 0.0367979, 0.0369251, 0.0370256, 0.0370656, 0.0368913, 0.0367738, 0.0365392", \
            "0.0415995, 0.0418552, 0.0419814, 0.0421119, 0.0422008, 0.0421717, 0.0419913, 0.0420197, 0.0416738" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (undac_delay) {
          values ( \
            "0.127659, 0.1555, 0.176865, 0.214257, 0.261835, 0.338802, 0.467085, 0.680588, 1.03624", \
            "0.161219, 0.189169, 0.210649, 0.248117, 0.29565, 0.372565, 0.500831, 0.714326, 1.06997", \
            "0.187642, 0.215655, 0.23731, 0.27509, 0.323246, 0.400447, 0.528694, 0.742192, 1.09782", \
            "0.225557, 0.25354, 0.275122, 0.312807, 0.360911, 0.438468, 0.565598, 0.77907, 1.13467", \
            "0.276165, 0.304132, 0.325672, 0.363341, 0.411279, 0.48849, 0.615505, 0.82663, 1.18117", \
            "0.338365, 0.366251, 0.387754, 0.425362, 0.473267, 0.550227, 0.677518, 0.887737, 1.23887", \
            "0.408959, 0.436661, 0.458037, 0.495563, 0.543346, 0.620157, 0.747126, 0.956985, 1.31023" \
          );
        }
        rise_transition (undac_delay) {
          values ( \
            "0.025291, 0.0507328, 0.0734358, 0.117211, 0.180231, 0.287679, 0.471144, 0.778212, 1.29019", \
            "0.0253317, 0.0509175, 0.0736791, 0.117548, 0.180407, 0.287719, 0.471153, 0.778234, 1.29021", \
            "0.0253866, 0.0508762, 0.0737486, 0.117483, 0.180581, 0.287952, 0.471255, 0.778283, 1.29025", \
            "0.0253845, 0.0508977, 0.073673, 0.117571, 0.180631, 0.28812, 0.471589, 0.778491, 1.2904", \
            "0.0254112, 0.0509515, 0.0738046, 0.11765, 0.180678, 0.287992, 0.471453, 0.779105, 1.291", \
            "0.0253556, 0.0509413, 0.073791, 0.117688, 0.18066, 0.288093, 0.471491, 0.779095, 1.29163", \
            "0.0253512, 0.0507633, 0.0735584, 0.117606, 0.180548, 0.288145, 0.471676, 0.779148, 1.2915" \
          );
        }
        cell_fall (undac_delay) {
          values ( \
            "0.140309, 0.173463, 0.196376, 0.231614, 0.271396, 0.330922, 0.426703, 0.584785, 0.847834", \
            "0.173589, 0.206731, 0.229581, 0.264734, 0.304585, 0.364097, 0.459852, 0.617919, 0.880958", \
            "0.200187, 0.233358, 0.256361, 0.291802, 0.331921, 0.39157, 0.487256, 0.6453, 0.908341", \
            "0.239408, 0.272529, 0.295537, 0.331068, 0.371281, 0.431345, 0.526509, 0.684441, 0.947438", \
            "0.293853, 0.326882, 0.349868, 0.385375, 0.425624, 0.48575, 0.581563, 0.737205, 0.99995", \
            "0.365543, 0.39898, 0.42205, 0.457647, 0.497909, 0.55798, 0.654182, 0.810769, 1.07027", \
            "0.453462, 0.489441, 0.513275, 0.549408, 0.589842, 0.649874, 0.745661, 0.902434, 1.16294" \
          );
        }
        fall_transition (undac_delay) {
          values ( \
            "0.0324553, 0.0562861, 0.0734782, 0.102291, 0.142082, 0.211657, 0.334885, 0.546119, 0.901581", \
            "0.0325583, 0.0565015, 0.0738407, 0.102839, 0.142473, 0.211858, 0.334932, 0.546142, 0.901595", \
            "0.0325803, 0.0564783, 0.0738017, 0.102909, 0.142834, 0.212266, 0.335093, 0.546209, 0.901637", \
            "0.0327347, 0.0566821, 0.0740683, 0.102981, 0.142747, 0.212591, 0.335572, 0.546338, 0.901836", \
            "0.0330899, 0.0569081, 0.0742447, 0.103181, 0.143017, 0.212401, 0.335857, 0.547293, 0.902735", \
            "0.0349458, 0.0580648, 0.0749689, 0.103568, 0.143183, 0.212836, 0.335906, 0.546944, 0.903368", \
            "0.0409256, 0.062647, 0.0784374, 0.10574, 0.144604, 0.213529, 0.336271, 0.547452, 0.903694" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (undac_delay) {
          values ( \
            "0.195435, 0.230576, 0.255406, 0.296183, 0.345571, 0.423374, 0.551964, 0.765631, 1.12139", \
            "0.228816, 0.264074, 0.289067, 0.329958, 0.379339, 0.457098, 0.585664, 0.799316, 1.15506", \
            "0.261987, 0.292734, 0.317664, 0.358552, 0.407867, 0.485528, 0.614054, 0.827688, 1.18341", \
            "0.322573, 0.349707, 0.370505, 0.407395, 0.455161, 0.531876, 0.659926, 0.873509, 1.22921", \
            "0.413422, 0.440715, 0.461527, 0.498367, 0.545946, 0.622426, 0.748569, 0.95985, 1.31571", \
            "0.538126, 0.565828, 0.586721, 0.623516, 0.67102, 0.746852, 0.872668, 1.07825, 1.43644", \
            "0.703894, 0.732344, 0.753405, 0.790214, 0.837491, 0.912833, 1.03848, 1.25242, 1.60583" \
          );
        }
        rise_transition (undac_delay) {
          values ( \
            "0.0361129, 0.0629503, 0.0849814, 0.126745, 0.187319, 0.29251, 0.474472, 0.781008, 1.29289", \
            "0.0362336, 0.0631849, 0.0854411, 0.12712, 0.18754, 0.292592, 0.474497, 0.781023, 1.29291", \
            "0.0362126, 0.0632498, 0.0855093, 0.127403, 0.188134, 0.29275, 0.474543, 0.781043, 1.29295", \
            "0.0363464, 0.0633184, 0.0855062, 0.127486, 0.188194, 0.293481, 0.474919, 0.781223, 1.2931", \
            "0.0364842, 0.0633617, 0.0856059, 0.127538, 0.188163, 0.293408, 0.475212, 0.782379, 1.29366", \
            "0.036916, 0.0636774, 0.0858413, 0.127711, 0.188343, 0.293474, 0.475073, 0.782471, 1.29595", \
            "0.0378859, 0.0643088, 0.0862811, 0.127989, 0.188464, 0.293534, 0.475607, 0.781959, 1.29542" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (undac_power) {
          values ( \
            "0.0255822, 0.0257538, 0.0258405, 0.0259579, 0.0260494, 0.0261286, 0.0261892, 0.0262196, 0.0262", \
            "0.024865, 0.0253715, 0.0254552, 0.0256288, 0.0257188, 0.0258077, 0.0258382, 0.0259026, 0.0258856", \
            "0.0250635, 0.0254684, 0.0256195, 0.025829, 0.0258977, 0.0261027, 0.0261716, 0.0262111, 0.0262004", \
            "0.0254165, 0.025796, 0.0259532, 0.0261053, 0.0260664, 0.0262943, 0.0262537, 0.0262924, 0.0262883", \
            "0.0264893, 0.0266607, 0.0267841, 0.0268386, 0.0268453, 0.0270592, 0.0269621, 0.0268692, 0.0268681", \
            "0.028508, 0.0286678, 0.0287823, 0.0288482, 0.0288399, 0.0290374, 0.0289235, 0.0286191, 0.028364", \
            "0.032886, 0.0330366, 0.0331545, 0.0332293, 0.0332016, 0.0333522, 0.0332697, 0.033152, 0.0328728" \
          );
        }
        fall_power (undac_power) {
          values ( \
            "0.0250912, 0.0252741, 0.0254036, 0.0255338, 0.0256121, 0.0256683, 0.0257085, 0.025738, 0.0257614", \
            "0.0246134, 0.0247883, 0.0248872, 0.0249585, 0.025037, 0.0250938, 0.0251345, 0.0251641, 0.0251875", \
            "0.0245387, 0.0247233, 0.0248778, 0.0250504, 0.0251586, 0.0252217, 0.0252651, 0.0252969, 0.0253217", \
            "0.0246848, 0.0248228, 0.0249071, 0.0249568, 0.0250567, 0.0251605, 0.0250062, 0.0250399, 0.0250668", \
            "0.0253607, 0.0254845, 0.0255992, 0.0257676, 0.025753, 0.0259083, 0.0259941, 0.0255547, 0.0258654", \
            "0.0272081, 0.027276, 0.0273745, 0.0275275, 0.0275859, 0.0276368, 0.0278696, 0.0277569, 0.0277254", \
            "0.0315821, 0.0315591, 0.0316215, 0.0317251, 0.0318425, 0.0318051, 0.0319265, 0.0319755, 0.0319564" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        related_pg_pin : VDD;
        rise_power (undac_power) {
          values ( \
            "0.0338728, 0.034026, 0.0341247, 0.034276, 0.0343937, 0.0344866, 0.034561, 0.0345988, 0.0345915", \
            "0.03316, 0.0335115, 0.0336364, 0.033815, 0.0339315, 0.0340234, 0.034097, 0.0341375, 0.0341329", \
            "0.0330969, 0.033383, 0.0335017, 0.0336906, 0.0338793, 0.0339806, 0.0340509, 0.0341036, 0.0341029", \
            "0.0331138, 0.0334255, 0.0335423, 0.0336965, 0.0339094, 0.0339208, 0.0341099, 0.0341597, 0.0341619", \
            "0.0339618, 0.0341651, 0.0342862, 0.034432, 0.0345565, 0.0345176, 0.034441, 0.034637, 0.0346894", \
            "0.0363453, 0.0364183, 0.0365094, 0.0365455, 0.0366929, 0.036665, 0.036676, 0.0366399, 0.0367368", \
            "0.0415271, 0.0415603, 0.0416376, 0.0417038, 0.041684, 0.0416641, 0.0416904, 0.0418982, 0.0418542" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00371572;
      rise_capacitance : 0.00372505;
      fall_capacitance : 0.0037064;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (undac_pulse) {
          values ("0.114227, 0.138242, 0.186723, 0.226747, 0.293387, 0.374126, 0.432239, 0.553743");
        }
        fall_constraint (undac_pulse) {
          values ("0.140208, 0.153664, 0.199356, 0.23624, 0.296956, 0.374029, 0.434822, 0.587003");
        }
      }
      internal_power () {
        when : "!D&RESET_B";
        related_pg_pin : VDD;
        rise_power (undac_passive) {
          values ("0.00757108, 0.00708659, 0.00732719, 0.007392, 0.00797578, 0.00975701, 0.0136075");
        }
        fall_power (undac_passive) {
          values ("0.0123893, 0.01201, 0.0120774, 0.0122254, 0.012898, 0.0146485, 0.0187744");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00170467;
      rise_capacitance : 0.00170455;
      fall_capacitance : 0.00170479;
      internal_power () {
        when : "!CLK&RESET_B";
        related_pg_pin : VDD;
        rise_power (undac_passive) {
          values ("0.00789709, 0.00781771, 0.0078357, 0.0078045, 0.00816182, 0.00839212, 0.00999464");
        }
        fall_power (undac_passive) {
          values ("0.0101831, 0.0100273, 0.0100503, 0.00987672, 0.0103887, 0.0108054, 0.0123845");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00386129;
      rise_capacitance : 0.00393285;
      fall_capacitance : 0.00378973;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (undac_constraint) {
          values ( \
            "0.133121, 0.115354, 0.104008, 0.0883124, 0.0788574, 0.0648716, 0.0485816, 0.037353, 0.025592, 0.0191444", \
            "0.162605, 0.144846, 0.13351, 0.117693, 0.108079, 0.0938947, 0.0775067, 0.0662582, 0.0543883, 0.0478355", \
            "0.196937, 0.179203, 0.167761, 0.151472, 0.14144, 0.126791, 0.110143, 0.0988036, 0.0867891, 0.0800734", \
            "0.228799, 0.211157, 0.199345, 0.182146, 0.171487, 0.156115, 0.138999, 0.127492, 0.115348, 0.108552", \
            "0.287004, 0.269136, 0.256581, 0.237536, 0.225605, 0.208616, 0.190184, 0.178108, 0.165588, 0.158628", \
            "0.367019, 0.348819, 0.335463, 0.314257, 0.300643, 0.281254, 0.26057, 0.247111, 0.23325, 0.225669", \
            "0.434112, 0.41549, 0.40173, 0.379083, 0.364198, 0.342936, 0.320439, 0.305836, 0.290709, 0.282393", \
            "0.614654, 0.595197, 0.580507, 0.555275, 0.53812, 0.512826, 0.486128, 0.469046, 0.451067, 0.440961" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!D";
        related_pg_pin : VDD;
        rise_power (undac_passive) {
          values ("-0.00254927, -0.00255034, -0.00255049, -0.0025497, -0.00254567, -0.00254497, -0.00254656");
        }
        fall_power (undac_passive) {
          values ("0.00257715, 0.00254391, 0.00254271, 0.00254319, 0.00254441, 0.00255671, 0.00254528");
        }
      }
    }
  }
}
