/* undac_typ_1p20V_25C_aged10y.lib : written by the undac Liberty writer from make sample (characterize_cells -cells 'sg13g2_dfrbp_1' -corners typ_1p20V_25C -conditions 'fresh aged10y') */
/* inputs f584dedc7bb76904d00f118f550959f70ad05e9fd3f597f1baa2455c25f4e214 : netlists, cell descriptions, deck template, kit model files */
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
   No arc is withheld: every arc of the cell descriptions is written.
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
    index_1 ("0.0186, 0.1, 0.2, 0.3, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.1, 0.2, 0.3, 0.51636, 1.263, 1.885, 2.5074");
  }
  lu_table_template (undac_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1, 0.2, 0.3, 0.51636, 1.263, 2.5074");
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
            "0.0177105, 0.0319797, 0.0471921, 0.0790664, 0.12452, 0.200506, 0.328398, 0.541948, 0.898059", \
            "0.0177379, 0.0319961, 0.0471836, 0.0790984, 0.124653, 0.200688, 0.328547, 0.542026, 0.898125", \
            "0.0150502, 0.0301276, 0.045808, 0.0781431, 0.123967, 0.200362, 0.328937, 0.54233, 0.898316", \
            "0.0151099, 0.03016, 0.0458369, 0.0781072, 0.124002, 0.200431, 0.32895, 0.543325, 0.899266", \
            "0.0152439, 0.030233, 0.045842, 0.0781282, 0.123944, 0.200413, 0.328922, 0.543062, 0.900413", \
            "0.0154412, 0.0303765, 0.0459776, 0.0782352, 0.124075, 0.200457, 0.328891, 0.543142, 0.900435" \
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
            "0.0328834, 0.0336454, 0.033756, 0.0338719, 0.033923, 0.0339223, 0.0338636, 0.0336643, 0.0330933", \
            "0.0325138, 0.0331027, 0.0332968, 0.0334608, 0.0334788, 0.033477, 0.0334186, 0.0332198, 0.0326498", \
            "0.0324705, 0.0329738, 0.0331645, 0.0332888, 0.0333118, 0.0331757, 0.0331137, 0.0329147, 0.0323459", \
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
            "0.0253863, 0.0632498, 0.0855093, 0.127403, 0.188134, 0.29275, 0.474543, 0.781043, 1.29295", \
            "0.0254942, 0.0496337, 0.0719018, 0.115996, 0.179767, 0.287805, 0.471517, 0.778384, 1.29038", \
            "0.0261429, 0.050075, 0.0720986, 0.116086, 0.179634, 0.287907, 0.47198, 0.779395, 1.29098", \
            "0.0273926, 0.0509346, 0.0728247, 0.116499, 0.179882, 0.288149, 0.471927, 0.779757, 1.29238", \
            "0.0294039, 0.0523889, 0.0737862, 0.117158, 0.180297, 0.288215, 0.471757, 0.780025, 1.29249" \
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
            "0.033353, 0.0334276, 0.0335014, 0.0336235, 0.033705, 0.0337371, 0.033702, 0.033553, 0.033225", \
            "0.0325688, 0.0329789, 0.0330998, 0.0332081, 0.0332879, 0.0333183, 0.0332858, 0.033139, 0.0328167", \
            "0.0330969, 0.0328157, 0.0329144, 0.0329661, 0.0328854, 0.0329205, 0.0328883, 0.0327497, 0.0324343", \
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
          values ("0.115219, 0.138656, 0.186697, 0.226565, 0.293149, 0.431946, 0.553642");
        }
        fall_constraint (undac_pulse) {
          values ("0.140219, 0.154027, 0.199526, 0.236806, 0.297719, 0.43482, 0.587517");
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
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (undac_constraint) {
          values ( \
            "0.123813, 0.0950625, 0.0786396, 0.0689549, 0.0552275, 0.0271445, 0.0155653, 0.0090956", \
            "0.155473, 0.126723, 0.1103, 0.100616, 0.0861382, 0.0582427, 0.0459135, 0.0388813", \
            "0.192663, 0.163913, 0.14674, 0.136305, 0.120984, 0.0917448, 0.0794156, 0.0728834", \
            "0.226974, 0.196724, 0.178801, 0.166773, 0.150608, 0.119869, 0.106977, 0.0998823", \
            "0.28536, 0.254172, 0.233062, 0.220096, 0.201118, 0.166817, 0.15355, 0.145705", \
            "0.417852, 0.384134, 0.358523, 0.34162, 0.31683, 0.272192, 0.254285, 0.244542", \
            "0.547796, 0.510069, 0.481224, 0.46179, 0.431726, 0.377596, 0.35547, 0.342352" \
          );
        }
        fall_constraint (undac_constraint) {
          values ( \
            "0.126781, 0.0899062, 0.0592977, 0.0369674, 0.00173898, -0.0678766, -0.103082, -0.128546", \
            "0.163593, 0.126718, 0.0961091, 0.0737788, 0.0385505, -0.0318152, -0.066771, -0.0922349", \
            "0.207312, 0.170937, 0.140328, 0.117998, 0.0827698, 0.0109042, -0.0248016, -0.0507656", \
            "0.247462, 0.211087, 0.180978, 0.158648, 0.123419, 0.0500538, 0.014348, -0.011616", \
            "0.322243, 0.286618, 0.256509, 0.234679, 0.1987, 0.125335, 0.088879, 0.062165", \
            "0.504367, 0.468742, 0.439134, 0.418053, 0.384075, 0.312209, 0.275754, 0.24829", \
            "0.715322, 0.677447, 0.645589, 0.624508, 0.59203, 0.525414, 0.490459, 0.464495" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (undac_constraint) {
          values ( \
            "-0.04275, -0.0276719, -0.0200175, -0.0143847, -0.00548228, 0.0114594, 0.018885, 0.0222697", \
            "-0.0740307, -0.0583275, -0.0497357, -0.0448059, -0.0359309, -0.0184619, -0.0105362, -0.00715155", \
            "-0.105007, -0.0908044, -0.0821715, -0.0764507, -0.0685132, -0.0506067, -0.0435131, -0.039601", \
            "-0.12613, -0.113872, -0.107266, -0.102073, -0.0930103, -0.0769085, -0.0692875, -0.0653755", \
            "-0.157017, -0.150196, -0.146509, -0.142288, -0.134503, -0.117463, -0.11112, -0.107208", \
            "-0.209567, -0.20931, -0.221747, -0.223854, -0.220604, -0.206342, -0.199624, -0.195747", \
            "-0.240832, -0.243761, -0.267695, -0.283161, -0.293288, -0.286185, -0.281185, -0.278433" \
          );
        }
        fall_constraint (undac_constraint) {
          values ( \
            "-0.0230625, 0.005375, 0.0290605, 0.0461835, 0.0747054, 0.130854, 0.159304, 0.180252", \
            "-0.0597458, -0.0313083, -0.00762285, 0.0102033, 0.0378463, 0.0945223, 0.122973, 0.144858", \
            "-0.0992228, -0.0717228, -0.0486818, -0.0303283, -0.0026853, 0.0541372, 0.0825875, 0.104473", \
            "-0.12873, -0.104042, -0.0824386, -0.0653625, -0.037907, 0.0181245, 0.0478932, 0.0697784", \
            "-0.175036, -0.158493, -0.139117, -0.12456, -0.0979482, -0.0440261, -0.015898, 0.00598724", \
            "-0.273237, -0.273803, -0.269661, -0.261432, -0.242789, -0.199836, -0.17452, -0.154182", \
            "-0.380384, -0.3922, -0.408308, -0.410486, -0.40464, -0.379124, -0.360171, -0.34288" \
          );
        }
      }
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
            "0.133188, 0.103734, 0.0878539, 0.0787117, 0.0648396, 0.0369165, 0.0256682, 0.0186027", \
            "0.162929, 0.134101, 0.117783, 0.108594, 0.0941948, 0.0662716, 0.0540859, 0.047575", \
            "0.197762, 0.168434, 0.151588, 0.141899, 0.127687, 0.0990141, 0.0868283, 0.0803175", \
            "0.229716, 0.200388, 0.182833, 0.171603, 0.156641, 0.127968, 0.115782, 0.108522", \
            "0.287339, 0.25776, 0.237956, 0.226476, 0.209264, 0.178341, 0.166155, 0.158894", \
            "0.434609, 0.402031, 0.379601, 0.364518, 0.343368, 0.306486, 0.291259, 0.282539", \
            "0.614759, 0.581056, 0.555814, 0.53848, 0.512602, 0.469533, 0.451493, 0.441086" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (undac_constraint) {
          values ( \
            "-0.103688, -0.0818125, -0.0696754, -0.0611124, -0.0491665, -0.0271174, -0.0179268, -0.0132704", \
            "-0.134178, -0.111678, -0.0990412, -0.0904782, -0.0785323, -0.0564832, -0.0472926, -0.0418862", \
            "-0.167555, -0.145305, -0.132668, -0.123605, -0.111659, -0.0886098, -0.0794192, -0.0740127", \
            "-0.198676, -0.175676, -0.161789, -0.152726, -0.13953, -0.117231, -0.108041, -0.102634", \
            "-0.253065, -0.228565, -0.213927, -0.204115, -0.190169, -0.16662, -0.157429, -0.152522", \
            "-0.386685, -0.360685, -0.343048, -0.331735, -0.315789, -0.28924, -0.278799, -0.273893", \
            "-0.545681, -0.518931, -0.501106, -0.488949, -0.472441, -0.443704, -0.434014, -0.428357" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (undac_pulse) {
          values ("0.112875, 0.185687, 0.272223, 0.337151, 0.440467, 0.653437, 0.866331");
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
