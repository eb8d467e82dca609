/* undac_typ_1p20V_25C_fresh.lib : written by the undac Liberty writer from make sample (characterize_cells -cells 'sg13g2_dfrbp_1' -corners typ_1p20V_25C -conditions 'fresh aged10y' -withheld skip -leave '{RESET_B CLK removal_rising} {RESET_B RESET_B min_pulse_width}') */
/* inputs deb9dc5f7681f42e0e9ecf440582b0434ffdc304d2e5daf35b695a31c1649f85 : netlists, cell descriptions, deck template, kit model files */
/* sources 7584da734921dfa5aeea37427d265977a4497440936b6374246d26f37613f0c3 : measurement code undac/cell.tcl, undac/characterise.tcl, undac/constraint.tcl, undac/delay.tcl, undac/duty.tcl, undac/kit.tcl, undac/leakage.tcl, undac/model.tcl, undac/netlist.tcl, undac/passive.tcl, undac/pulse.tcl, undac/search.tcl, undac/session.tcl, undac/spice.tcl */
/* ----------------------------------------------------------------------------
   corner               typ_1p20V_25C (mos_tt, 1.20 V, 25 C)
   condition            fresh
   threshold shift      none (no stress is applied)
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
library (undac_typ_1p20V_25C_fresh) {
  comment : "undac fresh tables of typ_1p20V_25C from ngspice, no threshold shift";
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
  operating_conditions (undac_typ_1p20V_25C_fresh) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : undac_typ_1p20V_25C_fresh;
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
    cell_leakage_power : 519.9;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 454.294;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 453.319;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 428.101;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 427.126;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 446.743;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 665.359;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 590.612;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 568.064;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 455.364;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 616.104;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 519.132;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 614.585;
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
            "0.181167, 0.199535, 0.215565, 0.24695, 0.290215, 0.361415, 0.480404, 0.678606, 1.00888", \
            "0.214472, 0.232909, 0.248988, 0.2804, 0.323613, 0.394775, 0.513737, 0.71192, 1.04219", \
            "0.241219, 0.259673, 0.275805, 0.307448, 0.351021, 0.42204, 0.540978, 0.739144, 1.0694", \
            "0.281222, 0.299661, 0.315736, 0.347204, 0.390448, 0.461815, 0.580353, 0.778436, 1.10866", \
            "0.338413, 0.356867, 0.372968, 0.404597, 0.448178, 0.519583, 0.638932, 0.834657, 1.16432", \
            "0.418748, 0.437225, 0.453315, 0.484869, 0.52846, 0.59986, 0.719084, 0.915423, 1.24248", \
            "0.529698, 0.548342, 0.564394, 0.595886, 0.639328, 0.710404, 0.82899, 1.0265, 1.35362" \
          );
        }
        rise_transition (undac_delay) {
          values ( \
            "0.0185909, 0.0372254, 0.0583928, 0.102441, 0.164465, 0.267316, 0.439791, 0.727455, 1.20699", \
            "0.0186236, 0.0373092, 0.0584816, 0.10254, 0.164595, 0.267404, 0.439843, 0.727485, 1.20701", \
            "0.0186449, 0.0373027, 0.0585126, 0.10254, 0.164619, 0.267627, 0.439965, 0.727556, 1.20705", \
            "0.0186718, 0.0373277, 0.0585355, 0.102586, 0.164655, 0.267568, 0.440404, 0.727778, 1.20719", \
            "0.0187051, 0.0373357, 0.0585486, 0.102578, 0.164612, 0.267643, 0.440396, 0.728428, 1.20772", \
            "0.0188711, 0.0374436, 0.0585923, 0.102574, 0.164709, 0.267705, 0.440423, 0.728371, 1.20848", \
            "0.0197297, 0.0378252, 0.0587959, 0.102693, 0.164652, 0.267702, 0.440424, 0.728461, 1.20813" \
          );
        }
        cell_fall (undac_delay) {
          values ( \
            "0.160285, 0.176506, 0.189909, 0.215239, 0.249757, 0.306447, 0.401174, 0.558947, 0.821816", \
            "0.193808, 0.21012, 0.223638, 0.249221, 0.283835, 0.340494, 0.435206, 0.592968, 0.855839", \
            "0.220261, 0.236585, 0.250163, 0.275958, 0.311343, 0.368997, 0.463657, 0.621394, 0.884259", \
            "0.258713, 0.275015, 0.288549, 0.314254, 0.349412, 0.40706, 0.500776, 0.658504, 0.921337", \
            "0.311622, 0.327922, 0.341445, 0.367117, 0.402298, 0.460021, 0.554534, 0.709454, 0.970994", \
            "0.381099, 0.397398, 0.410915, 0.436538, 0.471647, 0.52918, 0.62342, 0.778044, 1.03833", \
            "0.470631, 0.486905, 0.500401, 0.525984, 0.561037, 0.618417, 0.712632, 0.867356, 1.12528" \
          );
        }
        fall_transition (undac_delay) {
          values ( \
            "0.0149815, 0.030016, 0.0456703, 0.0779884, 0.123785, 0.200065, 0.328143, 0.541801, 0.897954", \
            "0.0150213, 0.0301023, 0.045809, 0.0781313, 0.123896, 0.200171, 0.328208, 0.541836, 0.897977", \
            "0.015032, 0.0301033, 0.045815, 0.078126, 0.123941, 0.200368, 0.32839, 0.541958, 0.898025", \
            "0.015023, 0.0300978, 0.0457997, 0.0781269, 0.124066, 0.200393, 0.328988, 0.54232, 0.898168", \
            "0.015042, 0.0301088, 0.045789, 0.0781377, 0.124019, 0.200464, 0.328852, 0.542823, 0.898955", \
            "0.0150183, 0.030101, 0.0458009, 0.0781335, 0.12394, 0.200468, 0.328927, 0.542703, 0.899688", \
            "0.0150017, 0.0300771, 0.0457379, 0.0781646, 0.124024, 0.200394, 0.32892, 0.542947, 0.900183" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (undac_delay) {
          values ( \
            "0.238702, 0.2557, 0.269334, 0.294845, 0.329482, 0.386235, 0.480963, 0.638724, 0.901584", \
            "0.27199, 0.289059, 0.302801, 0.328572, 0.363356, 0.420076, 0.514784, 0.672529, 0.93539", \
            "0.30069, 0.317752, 0.331475, 0.357198, 0.39206, 0.448832, 0.543522, 0.701243, 0.964088", \
            "0.357174, 0.373387, 0.386876, 0.412447, 0.447449, 0.504931, 0.59942, 0.757192, 1.02012", \
            "0.448518, 0.464739, 0.478233, 0.503808, 0.538781, 0.59622, 0.690627, 0.845333, 1.10686", \
            "0.574064, 0.590305, 0.603791, 0.629333, 0.664218, 0.721433, 0.815246, 0.969032, 1.22448", \
            "0.741251, 0.757523, 0.771006, 0.796502, 0.831268, 0.888095, 0.9812, 1.13497, 1.39436" \
          );
        }
        fall_transition (undac_delay) {
          values ( \
            "0.0174749, 0.0316859, 0.0468698, 0.0787567, 0.124294, 0.200354, 0.328261, 0.541826, 0.897958", \
            "0.0174931, 0.031801, 0.0470746, 0.0790258, 0.124402, 0.200457, 0.328332, 0.541865, 0.897987", \
            "0.0175146, 0.0317898, 0.047023, 0.0790275, 0.124541, 0.200732, 0.328433, 0.541945, 0.898052", \
            "0.0175261, 0.0318113, 0.0470721, 0.0790298, 0.124588, 0.200836, 0.329104, 0.54236, 0.898278", \
            "0.017534, 0.0318207, 0.0470825, 0.0789563, 0.124552, 0.200748, 0.328964, 0.543243, 0.899086", \
            "0.0175771, 0.0318541, 0.0470874, 0.0790052, 0.124508, 0.200701, 0.328983, 0.543103, 0.900213", \
            "0.0177044, 0.0318954, 0.0471288, 0.0789908, 0.124668, 0.200857, 0.329138, 0.542995, 0.900416" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (undac_power) {
          values ( \
            "0.0252798, 0.0254525, 0.0255639, 0.0256925, 0.0257811, 0.0258453, 0.0258592, 0.0257375, 0.0253158", \
            "0.0248241, 0.0249991, 0.0251038, 0.0252015, 0.0252409, 0.0253045, 0.0253225, 0.0252078, 0.0247993", \
            "0.0248027, 0.0249825, 0.0251057, 0.0252749, 0.025385, 0.0255881, 0.0256117, 0.0255094, 0.0251233", \
            "0.0250828, 0.0252558, 0.0253645, 0.0254584, 0.0254852, 0.0255409, 0.0255059, 0.0254382, 0.0250916", \
            "0.026054, 0.0262284, 0.0263433, 0.0264901, 0.0265846, 0.0266641, 0.0267165, 0.0263679, 0.0262652", \
            "0.028549, 0.0287146, 0.0288237, 0.0289615, 0.0290555, 0.0291721, 0.029223, 0.0290592, 0.0290101", \
            "0.0342778, 0.0344199, 0.0345193, 0.0346488, 0.0347443, 0.0348005, 0.0347601, 0.0349169, 0.0345856" \
          );
        }
        fall_power (undac_power) {
          values ( \
            "0.0253606, 0.0260482, 0.0261684, 0.0262852, 0.0263525, 0.0263976, 0.0264019, 0.0262859, 0.0259039", \
            "0.0251483, 0.0256619, 0.0258207, 0.0259362, 0.0259788, 0.0260338, 0.0260107, 0.0259329, 0.0255632", \
            "0.0253145, 0.0257852, 0.0259618, 0.0261476, 0.0263475, 0.0264585, 0.0264684, 0.0263704, 0.026015", \
            "0.0257518, 0.0262283, 0.0264042, 0.0265782, 0.0267463, 0.0267732, 0.0265645, 0.0265065, 0.0261915", \
            "0.0271209, 0.0273987, 0.0275328, 0.0276877, 0.0277899, 0.0278705, 0.0278287, 0.0275587, 0.0271935", \
            "0.0297174, 0.0299951, 0.030129, 0.0302556, 0.0303553, 0.0303345, 0.0303311, 0.0302277, 0.0299907", \
            "0.0353067, 0.0355826, 0.0357165, 0.0358528, 0.0359446, 0.0359908, 0.0357207, 0.0356879, 0.0352924" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        related_pg_pin : VDD;
        fall_power (undac_power) {
          values ( \
            "0.0337403, 0.0343322, 0.034457, 0.0345871, 0.0346627, 0.0347152, 0.0347626, 0.0347728, 0.0346348", \
            "0.0333659, 0.0338103, 0.0339577, 0.0340917, 0.034215, 0.0342654, 0.0343114, 0.0343202, 0.0341803", \
            "0.0332608, 0.0336657, 0.0338228, 0.0339889, 0.0341175, 0.034195, 0.0342294, 0.0342395, 0.0340934", \
            "0.0333041, 0.0337424, 0.0339001, 0.0340509, 0.0341628, 0.0340952, 0.0341166, 0.0341345, 0.0339864", \
            "0.0342111, 0.0345345, 0.0347028, 0.0348665, 0.0349792, 0.0350012, 0.0349237, 0.0349258, 0.0348634", \
            "0.0366886, 0.0369503, 0.0370808, 0.0372127, 0.0373207, 0.0373636, 0.0372135, 0.0370716, 0.0370276", \
            "0.0420401, 0.0422924, 0.0424225, 0.0425589, 0.0426706, 0.0426363, 0.0424659, 0.0424981, 0.0422787" \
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
            "0.122671, 0.149302, 0.169501, 0.204587, 0.248967, 0.320519, 0.439694, 0.638029, 0.968406", \
            "0.156243, 0.182962, 0.203313, 0.238456, 0.282801, 0.3543, 0.473453, 0.671771, 1.00214", \
            "0.182717, 0.209509, 0.229972, 0.265479, 0.310483, 0.382259, 0.50136, 0.699692, 1.03007", \
            "0.221142, 0.247908, 0.268317, 0.303685, 0.348601, 0.420405, 0.538401, 0.736646, 1.06696", \
            "0.274038, 0.300778, 0.321152, 0.356519, 0.401326, 0.473019, 0.590772, 0.786765, 1.11602", \
            "0.343581, 0.37021, 0.390544, 0.425855, 0.470559, 0.541957, 0.659959, 0.85484, 1.18266", \
            "0.43321, 0.459673, 0.479859, 0.515049, 0.559687, 0.630952, 0.748916, 0.943914, 1.27208" \
          );
        }
        rise_transition (undac_delay) {
          values ( \
            "0.0247324, 0.0485847, 0.069766, 0.110539, 0.16933, 0.269701, 0.441367, 0.728932, 1.20846", \
            "0.024781, 0.048789, 0.0700694, 0.110926, 0.169538, 0.269774, 0.441395, 0.728955, 1.20847", \
            "0.0247676, 0.0487434, 0.0699891, 0.110908, 0.169736, 0.270009, 0.441473, 0.729029, 1.2085", \
            "0.0248066, 0.0487855, 0.0700571, 0.110849, 0.169614, 0.270185, 0.441891, 0.729164, 1.20861", \
            "0.0248221, 0.0487853, 0.0700688, 0.111076, 0.169809, 0.270157, 0.441911, 0.729708, 1.20929", \
            "0.0247203, 0.0487606, 0.0701289, 0.111063, 0.169784, 0.270246, 0.441957, 0.729773, 1.21014", \
            "0.0247917, 0.0485474, 0.0698774, 0.110895, 0.16973, 0.270188, 0.441863, 0.729826, 1.20993" \
          );
        }
        cell_fall (undac_delay) {
          values ( \
            "0.136524, 0.168627, 0.191126, 0.226011, 0.265541, 0.324886, 0.420588, 0.578657, 0.841705", \
            "0.169825, 0.20191, 0.22437, 0.259156, 0.29875, 0.358073, 0.453751, 0.61181, 0.874849", \
            "0.196609, 0.228715, 0.251303, 0.286424, 0.326307, 0.385759, 0.481359, 0.639403, 0.90244", \
            "0.236594, 0.268641, 0.291212, 0.32639, 0.366371, 0.426282, 0.521117, 0.679112, 0.942129", \
            "0.293773, 0.32573, 0.348275, 0.383438, 0.423437, 0.48336, 0.57901, 0.734612, 0.997388", \
            "0.373385, 0.405751, 0.428398, 0.463664, 0.503664, 0.563502, 0.659499, 0.816182, 1.0757", \
            "0.481076, 0.515829, 0.539252, 0.575052, 0.615249, 0.675155, 0.771099, 0.927677, 1.18795" \
          );
        }
        fall_transition (undac_delay) {
          values ( \
            "0.0314463, 0.0549429, 0.0721898, 0.101197, 0.141142, 0.210953, 0.33445, 0.545877, 0.901418", \
            "0.0315434, 0.0551215, 0.0724976, 0.101671, 0.14151, 0.211135, 0.334506, 0.545906, 0.901439", \
            "0.0315473, 0.055175, 0.0725072, 0.101706, 0.141933, 0.211505, 0.334651, 0.545968, 0.901464", \
            "0.0316972, 0.0553351, 0.072701, 0.101875, 0.142021, 0.211737, 0.335358, 0.546225, 0.901683", \
            "0.0320808, 0.0555491, 0.0728631, 0.102046, 0.141942, 0.211699, 0.335366, 0.547043, 0.902571", \
            "0.0339596, 0.0568062, 0.0737749, 0.102592, 0.142412, 0.212101, 0.33518, 0.54657, 0.90328", \
            "0.0397366, 0.0613654, 0.0772454, 0.10484, 0.143828, 0.212901, 0.335523, 0.547271, 0.903522" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (undac_delay) {
          values ( \
            "0.191941, 0.225644, 0.24939, 0.288016, 0.334342, 0.406831, 0.526339, 0.724837, 1.05532", \
            "0.225722, 0.259093, 0.282999, 0.32176, 0.368085, 0.44053, 0.560006, 0.758493, 1.08897", \
            "0.259308, 0.287742, 0.311596, 0.350373, 0.396613, 0.468978, 0.588387, 0.786856, 1.11731", \
            "0.320073, 0.346038, 0.36571, 0.4003, 0.444794, 0.516245, 0.635122, 0.833733, 1.16388", \
            "0.411145, 0.437288, 0.456989, 0.491535, 0.535931, 0.606992, 0.724974, 0.919659, 1.25019", \
            "0.536093, 0.562658, 0.582439, 0.616977, 0.661238, 0.731691, 0.848818, 1.04597, 1.37388", \
            "0.702301, 0.729587, 0.74955, 0.784097, 0.828258, 0.898321, 1.01471, 1.20812, 1.539" \
          );
        }
        rise_transition (undac_delay) {
          values ( \
            "0.0355212, 0.0610787, 0.0816714, 0.120444, 0.176734, 0.274695, 0.444683, 0.731592, 1.211", \
            "0.0356805, 0.0613237, 0.0820201, 0.120912, 0.176989, 0.2748, 0.444711, 0.731615, 1.21101", \
            "0.0357051, 0.0614156, 0.0821907, 0.121173, 0.177571, 0.275095, 0.44478, 0.73167, 1.21104", \
            "0.0357583, 0.0614243, 0.0820984, 0.121246, 0.177613, 0.275641, 0.445053, 0.731862, 1.21121", \
            "0.0359182, 0.0615158, 0.0822395, 0.121315, 0.17754, 0.275366, 0.445685, 0.732809, 1.21187", \
            "0.0363216, 0.0618123, 0.082435, 0.121362, 0.177821, 0.275617, 0.44564, 0.73215, 1.21329", \
            "0.0373908, 0.0625258, 0.0829829, 0.121784, 0.177716, 0.275451, 0.445791, 0.733164, 1.21242" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (undac_power) {
          values ( \
            "0.0257153, 0.0258678, 0.0259507, 0.0260656, 0.0261554, 0.0262332, 0.0262944, 0.0263307, 0.0263325", \
            "0.0250112, 0.0255043, 0.0255834, 0.0256848, 0.025773, 0.0258605, 0.0258918, 0.0259609, 0.0259653", \
            "0.0252537, 0.0256615, 0.02582, 0.0259636, 0.0261263, 0.0263296, 0.0263971, 0.0264424, 0.0264458", \
            "0.0256913, 0.0260929, 0.0262631, 0.0264298, 0.0264572, 0.0265536, 0.026583, 0.0266407, 0.0266567", \
            "0.0270802, 0.0272327, 0.0273235, 0.0274503, 0.0274617, 0.0276349, 0.0275081, 0.0274955, 0.0274876", \
            "0.0296741, 0.0298178, 0.029938, 0.0300263, 0.0300017, 0.0301348, 0.0301458, 0.0297665, 0.0297619", \
            "0.0352586, 0.0354018, 0.0354942, 0.0356501, 0.0355567, 0.0356999, 0.0356447, 0.0355384, 0.0353028" \
          );
        }
        fall_power (undac_power) {
          values ( \
            "0.0252317, 0.025377, 0.0255018, 0.0256337, 0.0257155, 0.025775, 0.0258178, 0.0258491, 0.0258737", \
            "0.0247773, 0.0249065, 0.0250175, 0.0250858, 0.0251691, 0.0252303, 0.0252742, 0.0253059, 0.0253307", \
            "0.0247587, 0.0249095, 0.0250589, 0.0252347, 0.0253731, 0.0254793, 0.0255265, 0.0255608, 0.0255872", \
            "0.0250313, 0.0251289, 0.0252123, 0.0252937, 0.0253953, 0.0255299, 0.0253269, 0.0253639, 0.0253929", \
            "0.0259959, 0.0260783, 0.026188, 0.0263361, 0.0264494, 0.0265309, 0.0266416, 0.0261907, 0.0265459", \
            "0.0284697, 0.0284886, 0.0285734, 0.0287026, 0.0287551, 0.0289228, 0.0290156, 0.0291777, 0.0291572", \
            "0.0341609, 0.034073, 0.0341137, 0.0342393, 0.0342698, 0.0342372, 0.0343191, 0.0345091, 0.0343439" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        related_pg_pin : VDD;
        rise_power (undac_power) {
          values ( \
            "0.0339901, 0.0341183, 0.03421, 0.0343565, 0.0344719, 0.0345644, 0.0346399, 0.0346858, 0.0347035", \
            "0.0332553, 0.0336164, 0.0337034, 0.0339253, 0.0340397, 0.03413, 0.0342059, 0.0342534, 0.0342713", \
            "0.0332144, 0.0334836, 0.0335857, 0.0338215, 0.0339372, 0.0341701, 0.0342414, 0.0342989, 0.0343195", \
            "0.0332858, 0.0335357, 0.0336507, 0.0337802, 0.0339483, 0.0340174, 0.0341479, 0.0342299, 0.0342487", \
            "0.0341488, 0.034307, 0.0344215, 0.0345789, 0.0346596, 0.0346835, 0.0346722, 0.0347356, 0.0348094", \
            "0.0366159, 0.036661, 0.0367404, 0.0367841, 0.0368475, 0.0368868, 0.0369013, 0.0368231, 0.0370057", \
            "0.0419556, 0.0419515, 0.0419919, 0.0420249, 0.0420415, 0.0420306, 0.0418779, 0.0420573, 0.0421442" \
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
      capacitance : 0.00373844;
      rise_capacitance : 0.00374641;
      fall_capacitance : 0.00373048;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (undac_pulse) {
          values ("0.11081, 0.137414, 0.187411, 0.228735, 0.299028, 0.38814, 0.456114, 0.616025");
        }
        fall_constraint (undac_pulse) {
          values ("0.133472, 0.145155, 0.183161, 0.212813, 0.259449, 0.314719, 0.355056, 0.44266");
        }
      }
      internal_power () {
        when : "!D&RESET_B";
        related_pg_pin : VDD;
        rise_power (undac_passive) {
          values ("0.00757318, 0.00709756, 0.00744497, 0.0075853, 0.00845109, 0.0107857, 0.0163247");
        }
        fall_power (undac_passive) {
          values ("0.0124242, 0.0120792, 0.0122429, 0.0124654, 0.0133735, 0.015752, 0.020732");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00171104;
      rise_capacitance : 0.00171227;
      fall_capacitance : 0.00170982;
      internal_power () {
        when : "!CLK&RESET_B";
        related_pg_pin : VDD;
        rise_power (undac_passive) {
          values ("0.00794566, 0.00787168, 0.00790803, 0.00798729, 0.00843143, 0.0089317, 0.011161");
        }
        fall_power (undac_passive) {
          values ("0.0102392, 0.0100875, 0.0101661, 0.0100064, 0.0105898, 0.0113624, 0.0135366");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00386129;
      rise_capacitance : 0.00393284;
      fall_capacitance : 0.00378973;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (undac_constraint) {
          values ( \
            "0.129275, 0.111738, 0.100539, 0.0840963, 0.0733175, 0.0558567, 0.03296, 0.0148934, -0.00872116, -0.0273418", \
            "0.158786, 0.141222, 0.130074, 0.113515, 0.102572, 0.084877, 0.0618721, 0.0437702, 0.0201269, 0.00140854", \
            "0.193156, 0.175671, 0.164376, 0.147378, 0.136016, 0.117823, 0.0944833, 0.0762442, 0.0524405, 0.0335479", \
            "0.225005, 0.207575, 0.195891, 0.178012, 0.16606, 0.147145, 0.123281, 0.104839, 0.0808885, 0.0619064", \
            "0.282878, 0.265179, 0.252774, 0.233149, 0.220019, 0.199531, 0.174294, 0.155198, 0.130802, 0.111643", \
            "0.362342, 0.344295, 0.331111, 0.30937, 0.294661, 0.271903, 0.244436, 0.223889, 0.198068, 0.178239", \
            "0.428852, 0.410464, 0.396815, 0.373661, 0.357778, 0.333248, 0.304024, 0.282308, 0.255187, 0.23464", \
            "0.607667, 0.588465, 0.57378, 0.548043, 0.529977, 0.501715, 0.468541, 0.444306, 0.414207, 0.3919" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!D";
        related_pg_pin : VDD;
        rise_power (undac_passive) {
          values ("-0.00254928, -0.00255031, -0.00255045, -0.00254968, -0.00254565, -0.00254499, -0.00254659");
        }
        fall_power (undac_passive) {
          values ("0.00257716, 0.00254394, 0.00254274, 0.00254324, 0.00254442, 0.0025567, 0.00254524");
        }
      }
    }
  }
}
