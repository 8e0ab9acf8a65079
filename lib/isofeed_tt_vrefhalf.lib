library (isofeed_tt_vrefhalf) {
  comment : "written by python3 -m isofeed.views.liberty from the project's ngspice runs on extracted netlists";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.008, 0.03");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.4");
    index_2 ("0.02, 0.4");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.008, 0.03");
  }
  cell (ftl_hs_carry) {
    area : 23.5872;
    cell_leakage_power : 3.12548e+07;
    leakage_power () {
      value : 35.9861;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 63.6122;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 82.3191;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 6.21235e+07;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 82.3191;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 6.21235e+07;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 6.27555e+07;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 6.30358e+07;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00524617;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00543843;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00329079;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00205038;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00417919;
    }
    pin (VREF) {
      direction : input;
    }
    pin (CON) {
      direction : output;
      function : "!((A&B)|(A&CI)|(B&CI))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.165944, 0.245114, 0.49019", \
          "0.144665, 0.223538, 0.471555", \
          "0.102587, 0.18059, 0.428732" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.166738, 0.278365, 0.63268", \
          "0.171066, 0.278161, 0.632725", \
          "0.187453, 0.298931, 0.643677" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0723403, 0.112346, 0.236376", \
          "0.103299, 0.141927, 0.265229", \
          "0.212137, 0.260763, 0.383634" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0947259, 0.155508, 0.345503", \
          "0.0984858, 0.155179, 0.34531", \
          "0.172018, 0.210914, 0.364074" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.167951, 0.247211, 0.492291", \
          "0.146515, 0.225487, 0.473468", \
          "0.103316, 0.181656, 0.43041" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.16676, 0.278349, 0.632648", \
          "0.170887, 0.27813, 0.632687", \
          "0.188089, 0.300035, 0.644309" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0718927, 0.111983, 0.236821", \
          "0.103339, 0.141985, 0.265987", \
          "0.212449, 0.261104, 0.384541" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0946813, 0.155498, 0.345017", \
          "0.0986507, 0.155162, 0.344902", \
          "0.172347, 0.211131, 0.363551" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.136951, 0.215322, 0.457612", \
          "0.115651, 0.193298, 0.435411", \
          "0.0497291, 0.125265, 0.364246" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.155532, 0.266847, 0.613507", \
          "0.160703, 0.267898, 0.613774", \
          "0.189064, 0.289359, 0.622448" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0610889, 0.100446, 0.224518", \
          "0.0962097, 0.133612, 0.256092", \
          "0.220874, 0.269352, 0.387037" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0941009, 0.155258, 0.345052", \
          "0.100279, 0.155684, 0.344875", \
          "0.192933, 0.2252, 0.368092" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00488252, 0.00481696, 0.00288407", \
          "0.00486443, 0.00480456, 0.00299175", \
          "0.00587442, 0.00547069, 0.0032257" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00172493, 0.00295152, 0.00650318", \
          "0.00199705, 0.00304168, 0.0065019", \
          "0.00503134, 0.00595799, 0.00839042" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00488244, 0.0048167, 0.00287101", \
          "0.00486427, 0.00480447, 0.00298065", \
          "0.00589574, 0.00548363, 0.00321704" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0017668, 0.00300309, 0.00659117", \
          "0.00203874, 0.00308722, 0.00657413", \
          "0.0050656, 0.00599296, 0.00842264" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00461094, 0.00457773, 0.00296839", \
          "0.00461006, 0.00457778, 0.00307749", \
          "0.00562496, 0.00519547, 0.00337975" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00182519, 0.00295557, 0.006448", \
          "0.00235972, 0.00324778, 0.00654738", \
          "0.00630476, 0.00712883, 0.00903232" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 27.2160;
    cell_leakage_power : 2.78404e+07;
    leakage_power () {
      value : 150502;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 5.56636e+07;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 5.56638e+07;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 213121;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 5.56638e+07;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 213121;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 421998;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 5.4733e+07;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00308371;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00329586;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00585081;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00161789;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00195747;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00354755;
    }
    pin (VREF) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "((A&B&CI)|(MAJN&(A|B|CI)))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.197978, 0.272264, 0.432168", \
          "0.227107, 0.301333, 0.46123", \
          "0.354792, 0.429318, 0.589124" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0664282, 0.12722, 0.309769", \
          "0.0664145, 0.127214, 0.309751", \
          "0.0703784, 0.12924, 0.310336" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.164123, 0.221058, 0.337759", \
          "0.147883, 0.203873, 0.319811", \
          "0.148817, 0.213491, 0.336164" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0491695, 0.0923966, 0.220272", \
          "0.0479316, 0.0911109, 0.219349", \
          "0.0609524, 0.104633, 0.226919" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.194324, 0.26859, 0.428503", \
          "0.225708, 0.299938, 0.459816", \
          "0.373791, 0.44782, 0.607455" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0665789, 0.127109, 0.309749", \
          "0.0664354, 0.127256, 0.309778", \
          "0.0687352, 0.128585, 0.310211" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.173711, 0.230947, 0.348083", \
          "0.153531, 0.210915, 0.328143", \
          "0.149816, 0.214674, 0.337594" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0495731, 0.0929078, 0.220953", \
          "0.0499204, 0.093384, 0.221134", \
          "0.0612918, 0.105057, 0.227396" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.190516, 0.264786, 0.424719", \
          "0.213539, 0.287715, 0.44755", \
          "0.351202, 0.425876, 0.585431" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0664194, 0.127174, 0.309729", \
          "0.066401, 0.127277, 0.309811", \
          "0.0739981, 0.130727, 0.310808" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.191462, 0.248527, 0.36554", \
          "0.18709, 0.243934, 0.360684", \
          "0.193486, 0.256684, 0.380107" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0492546, 0.0925104, 0.220548", \
          "0.0489915, 0.0923496, 0.220328", \
          "0.0579672, 0.102986, 0.228187" \
          );
        }
      }
      timing () {
        related_pin : "MAJN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.120249, 0.175884, 0.294498", \
          "0.146889, 0.202313, 0.320983", \
          "0.261382, 0.324425, 0.444906" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0467135, 0.0906517, 0.230968", \
          "0.0467833, 0.0909157, 0.231066", \
          "0.0649146, 0.102599, 0.233703" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.151522, 0.207629, 0.324289", \
          "0.147883, 0.204303, 0.321", \
          "0.149816, 0.214674, 0.337594" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0478803, 0.0909601, 0.220521", \
          "0.0479316, 0.0920743, 0.220364", \
          "0.0612918, 0.105057, 0.227396" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0101613, 0.0141825, 0.023013", \
          "0.0103683, 0.0143819, 0.0232082", \
          "0.0137161, 0.0176609, 0.0264188" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00319505, 0.00196775, 0.00115613", \
          "0.0030235, 0.00184946, 0.00109362", \
          "0.00390184, 0.00227132, 0.00116127" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0102313, 0.0142524, 0.0230846", \
          "0.0105288, 0.0145419, 0.023367", \
          "0.014479, 0.0183995, 0.0271424" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00329238, 0.00204752, 0.00120909", \
          "0.00331515, 0.00205617, 0.00120821", \
          "0.00402061, 0.00237307, 0.00123609" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0100358, 0.0140438, 0.022849", \
          "0.0108898, 0.014878, 0.0236622", \
          "0.0183544, 0.0222283, 0.0308739" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00324591, 0.00201263, 0.00118741", \
          "0.00320166, 0.00197557, 0.00116168", \
          "0.00426158, 0.00260203, 0.00128464" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0090847, 0.012294, 0.0190101", \
          "0.0101806, 0.0133388, 0.0200553", \
          "0.0175, 0.020897, 0.0276068" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00302153, 0.00184729, 0.0011621", \
          "0.0030235, 0.00196258, 0.00115853", \
          "0.00402061, 0.00237307, 0.00123609" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 27.2160;
    cell_leakage_power : 2.78404e+07;
    leakage_power () {
      value : 150525;
      when : "!AN&!BN&!CIN";
    }
    leakage_power () {
      value : 5.56637e+07;
      when : "!AN&!BN&CIN";
    }
    leakage_power () {
      value : 5.56639e+07;
      when : "!AN&BN&!CIN";
    }
    leakage_power () {
      value : 213144;
      when : "!AN&BN&CIN";
    }
    leakage_power () {
      value : 5.56639e+07;
      when : "AN&!BN&!CIN";
    }
    leakage_power () {
      value : 213144;
      when : "AN&!BN&CIN";
    }
    leakage_power () {
      value : 422021;
      when : "AN&BN&!CIN";
    }
    leakage_power () {
      value : 5.47331e+07;
      when : "AN&BN&CIN";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0030833;
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00329538;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.00584916;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00161789;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00195829;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00354753;
    }
    pin (VREF) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "!((AN&BN&CIN)|(MAJN&(AN|BN|CIN)))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.204325, 0.232366, 0.3038", \
          "0.187536, 0.215523, 0.286914", \
          "0.193359, 0.222788, 0.294366" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0243153, 0.0503283, 0.148704", \
          "0.0239639, 0.0503131, 0.148659", \
          "0.0272114, 0.0519007, 0.148993" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.257506, 0.296738, 0.400209", \
          "0.286642, 0.325822, 0.429301", \
          "0.414998, 0.454304, 0.557755" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0304906, 0.0674384, 0.202952", \
          "0.0311404, 0.0676679, 0.202981", \
          "0.0310353, 0.0676973, 0.202962" \
          );
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.214073, 0.242153, 0.313599", \
          "0.193959, 0.222252, 0.293659", \
          "0.194418, 0.223944, 0.295515" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0243589, 0.0504147, 0.148723", \
          "0.0246108, 0.0501221, 0.148629", \
          "0.027078, 0.0517788, 0.149044" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.253916, 0.29306, 0.396552", \
          "0.285218, 0.324441, 0.427908", \
          "0.43356, 0.472828, 0.576281" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0312049, 0.0675687, 0.203007", \
          "0.0308019, 0.0675646, 0.202946", \
          "0.0307898, 0.0675217, 0.202978" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.231702, 0.259758, 0.33117", \
          "0.22721, 0.255349, 0.326754", \
          "0.23704, 0.266376, 0.337868" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0244579, 0.0505109, 0.148717", \
          "0.0241661, 0.0504509, 0.148692", \
          "0.026292, 0.0514603, 0.149045" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.250072, 0.289247, 0.392728", \
          "0.273036, 0.312258, 0.415731", \
          "0.411953, 0.451294, 0.554738" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0311558, 0.067672, 0.202982", \
          "0.0307451, 0.0674578, 0.202977", \
          "0.0315461, 0.0677202, 0.203029" \
          );
        }
      }
      timing () {
        related_pin : "MAJN";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!CLK";
        cell_rise (delay_3x3) {
          values ( \
          "0.1912, 0.219156, 0.290548", \
          "0.187652, 0.215724, 0.287126", \
          "0.194418, 0.223944, 0.295515" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0240297, 0.0503208, 0.148664", \
          "0.0241999, 0.0504304, 0.148692", \
          "0.027078, 0.0517788, 0.149044" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.168352, 0.205113, 0.30843", \
          "0.194953, 0.231716, 0.335029", \
          "0.315902, 0.353273, 0.456582" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0253165, 0.0644461, 0.20201", \
          "0.0253359, 0.0644548, 0.202012", \
          "0.0274688, 0.0652091, 0.202136" \
          );
        }
      }
      internal_power () {
        related_pin : "AN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00310922, 0.00204893, 0.00114633", \
          "0.00297212, 0.00192524, 0.00106839", \
          "0.00362038, 0.00238281, 0.00124084" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0161559, 0.0184188, 0.0242102", \
          "0.016363, 0.0186229, 0.0244147", \
          "0.0197305, 0.0219891, 0.0277765" \
          );
        }
      }
      internal_power () {
        related_pin : "BN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00319741, 0.00213125, 0.00120947", \
          "0.00322864, 0.00212794, 0.00120778", \
          "0.00373516, 0.00248112, 0.00132499" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0162303, 0.0184887, 0.0242826", \
          "0.0165227, 0.0187856, 0.0245781", \
          "0.0204715, 0.0227309, 0.0285193" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00315651, 0.00209489, 0.00118693", \
          "0.00312628, 0.0020524, 0.00115358", \
          "0.0039712, 0.00269174, 0.00142266" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0160206, 0.0182732, 0.0240461", \
          "0.01687, 0.0191248, 0.024897", \
          "0.0243748, 0.0266213, 0.0323864" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00296731, 0.00192563, 0.00106887", \
          "0.00310363, 0.00204168, 0.00115067", \
          "0.00373516, 0.00248112, 0.00132499" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0145549, 0.0167556, 0.0226301", \
          "0.0156414, 0.0178417, 0.0237152", \
          "0.0232701, 0.0254645, 0.0313398" \
          );
        }
      }
    }
  }
  cell (mirror_adder) {
    area : 34.4736;
    cell_leakage_power : 355.924;
    leakage_power () {
      value : 422.435;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 432.915;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 385.731;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 351.369;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 368.664;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 323.57;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 311.952;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 250.759;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0126785;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0119741;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.0103997;
    }
    pin (S) {
      direction : output;
      function : "(A^B^CI)";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.217615, 0.242129, 0.303613", \
          "0.242413, 0.265622, 0.3271", \
          "0.324402, 0.347168, 0.408457" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0281298, 0.0512636, 0.132483", \
          "0.0248453, 0.0512334, 0.13246", \
          "0.0244304, 0.051689, 0.132716" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.192598, 0.215904, 0.270501", \
          "0.221802, 0.245181, 0.298598", \
          "0.313276, 0.335888, 0.389023" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0248289, 0.0445537, 0.106934", \
          "0.0246509, 0.0444898, 0.10465", \
          "0.0252437, 0.0445282, 0.104808" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.207904, 0.23061, 0.291573", \
          "0.235161, 0.257864, 0.318842", \
          "0.332044, 0.354967, 0.416218" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0254566, 0.0496988, 0.132734", \
          "0.0254199, 0.0496921, 0.132745", \
          "0.0279068, 0.0510698, 0.132572" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.189287, 0.213314, 0.267229", \
          "0.218909, 0.242779, 0.296727", \
          "0.309177, 0.3336, 0.388522" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0251687, 0.0453994, 0.105478", \
          "0.0256182, 0.0453416, 0.105565", \
          "0.0271786, 0.04739, 0.106611" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.204449, 0.227006, 0.287943", \
          "0.231681, 0.254243, 0.315184", \
          "0.32754, 0.348958, 0.409618" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0254865, 0.0494296, 0.132679", \
          "0.0255517, 0.0495424, 0.132699", \
          "0.0257915, 0.0503046, 0.133131" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.184116, 0.207981, 0.261913", \
          "0.213729, 0.23768, 0.291616", \
          "0.308611, 0.330969, 0.384565" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0254252, 0.0453261, 0.105536", \
          "0.0253481, 0.0454385, 0.105515", \
          "0.0256071, 0.0458531, 0.106023" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0154588, 0.0155918, 0.0158116", \
          "0.0152836, 0.0153025, 0.0155124", \
          "0.015221, 0.0151923, 0.0153595" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00604478, 0.00620783, 0.00637738", \
          "0.0057216, 0.00587764, 0.00608996", \
          "0.00556486, 0.00565521, 0.00582589" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0144169, 0.0145503, 0.0147499", \
          "0.0142074, 0.0143322, 0.0145273", \
          "0.0144791, 0.0145184, 0.0146693" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00656365, 0.00673027, 0.00695337", \
          "0.00628959, 0.00644697, 0.00666375", \
          "0.00664471, 0.00671241, 0.00685922" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0136082, 0.0137361, 0.0139318", \
          "0.0133909, 0.0135036, 0.0136921", \
          "0.0134734, 0.0134858, 0.0136183" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00771019, 0.00787559, 0.00809722", \
          "0.00747079, 0.00761352, 0.00782077", \
          "0.00746342, 0.00751671, 0.00766824" \
          );
        }
      }
    }
    pin (CO) {
      direction : output;
      function : "((A&B)|(A&CI)|(B&CI))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.113408, 0.14213, 0.209992", \
          "0.14276, 0.171532, 0.239295", \
          "0.23055, 0.263003, 0.333398" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0276146, 0.0531945, 0.137486", \
          "0.0270859, 0.0530513, 0.137438", \
          "0.033558, 0.0588177, 0.140387" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.146625, 0.178621, 0.243572", \
          "0.170258, 0.202126, 0.267025", \
          "0.248649, 0.28377, 0.351817" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0310923, 0.0550812, 0.117081", \
          "0.0315694, 0.0549346, 0.117086", \
          "0.036891, 0.0604172, 0.120906" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.104102, 0.132908, 0.200412", \
          "0.13479, 0.163616, 0.231032", \
          "0.23227, 0.265455, 0.335011" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0276568, 0.0533154, 0.137148", \
          "0.0271586, 0.0532756, 0.137021", \
          "0.0359883, 0.0603813, 0.139594" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.135684, 0.167669, 0.232732", \
          "0.162734, 0.19465, 0.259647", \
          "0.260135, 0.295422, 0.362914" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0313006, 0.0551625, 0.117088", \
          "0.0312095, 0.0551743, 0.117046", \
          "0.0384006, 0.0612444, 0.120199" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0999909, 0.128803, 0.196613", \
          "0.131121, 0.159779, 0.227468", \
          "0.225843, 0.259475, 0.329816" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0274436, 0.0532268, 0.137397", \
          "0.0273383, 0.0531362, 0.137448", \
          "0.0365058, 0.0608583, 0.140418" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.125212, 0.156244, 0.222341", \
          "0.15291, 0.183867, 0.249986", \
          "0.247464, 0.282533, 0.351553" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0302665, 0.0535296, 0.119331", \
          "0.0300129, 0.0536477, 0.119411", \
          "0.0384075, 0.0609528, 0.124144" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.00604186, 0.00620566, 0.00643053", \
          "0.00577838, 0.00587571, 0.00608896", \
          "0.00556318, 0.0056539, 0.00582516" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0154542, 0.0155884, 0.0158095", \
          "0.0151732, 0.0152998, 0.0155107", \
          "0.0151321, 0.0151905, 0.0153583" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00686339, 0.00702341, 0.00723075", \
          "0.00661833, 0.00676858, 0.00696418", \
          "0.00664358, 0.00671151, 0.00685869" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0145672, 0.0147022, 0.0149208", \
          "0.0143513, 0.0144754, 0.0146811", \
          "0.0144769, 0.0145167, 0.0146683" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00739403, 0.00755643, 0.0077694", \
          "0.0071679, 0.00731613, 0.00751539", \
          "0.00708535, 0.00715193, 0.00730108" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0134471, 0.0135846, 0.013931", \
          "0.0132347, 0.0133603, 0.0136914", \
          "0.0132341, 0.0132709, 0.0136178" \
          );
        }
      }
    }
  }
  cell (ms_reg2) {
    area : 58.0608;
    cell_leakage_power : 481.011;
    leakage_power () {
      value : 474.903;
      when : "!CK&!D0&!D1";
    }
    leakage_power () {
      value : 482.975;
      when : "!CK&!D0&D1";
    }
    leakage_power () {
      value : 477.174;
      when : "CK&D0&!D1";
    }
    leakage_power () {
      value : 488.991;
      when : "CK&D0&D1";
    }
    ff (IQ0, IQN0) {
      clocked_on : "CK";
      next_state : "D0";
    }
    ff (IQ1, IQN1) {
      clocked_on : "CK";
      next_state : "D1";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.00333076;
    }
    pin (D0) {
      direction : input;
      capacitance : 0.00551928;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "-0.0625, 0.0559896", \
          "-0.203906, -0.0755208" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.00520833, 0.108724", \
          "-0.0830729, 0.0453125" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "0.0729167, 0.00911458", \
          "0.217122, 0.124609" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.000651042, -0.0664062", \
          "0.092513, -0.0094401" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.00542507;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "-0.0625, 0.0559896", \
          "-0.203906, -0.0755208" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.00520833, 0.108724", \
          "-0.0830729, 0.0453125" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "0.0729167, 0.00911458", \
          "0.217122, 0.124609" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.000651042, -0.0664062", \
          "0.092513, -0.0094401" \
          );
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      max_capacitance : 0.03;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
          "0.247538, 0.270579, 0.333619", \
          "0.283269, 0.306311, 0.369322", \
          "0.397689, 0.420882, 0.483914" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0466401, 0.0688568, 0.151732", \
          "0.0464655, 0.0689313, 0.151757", \
          "0.0466875, 0.0686363, 0.151705" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.201684, 0.22609, 0.284275", \
          "0.237971, 0.262375, 0.320559", \
          "0.352973, 0.377376, 0.435621" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0506302, 0.0685233, 0.129419", \
          "0.0506622, 0.068553, 0.129449", \
          "0.0511625, 0.0692905, 0.12982" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0204474, 0.0205375, 0.0206434", \
          "0.020177, 0.020265, 0.0203709", \
          "0.0199847, 0.0200804, 0.0201878" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0197806, 0.019915, 0.0200687", \
          "0.0195136, 0.0196463, 0.0197988", \
          "0.0192408, 0.0193621, 0.0195123" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      max_capacitance : 0.03;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
          "0.24722, 0.270284, 0.333337", \
          "0.282949, 0.306015, 0.369039", \
          "0.397369, 0.420576, 0.483635" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0466544, 0.0687014, 0.151546", \
          "0.0464754, 0.0687649, 0.151568", \
          "0.0467643, 0.0684062, 0.151495" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.201109, 0.225537, 0.283724", \
          "0.237402, 0.261828, 0.320014", \
          "0.352417, 0.376838, 0.435088" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0507072, 0.0684058, 0.129268", \
          "0.0507303, 0.0684817, 0.129311", \
          "0.0511733, 0.0691355, 0.129653" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0204068, 0.0205002, 0.0206106", \
          "0.020136, 0.0202277, 0.0203382", \
          "0.0199439, 0.0200428, 0.0201556" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0196322, 0.019766, 0.0199214", \
          "0.0193652, 0.0194975, 0.0196515", \
          "0.0190945, 0.0192152, 0.0193648" \
          );
        }
      }
    }
    pin (QN0) {
      direction : output;
      function : "IQN0";
      max_capacitance : 0.03;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
          "0.23314, 0.289729, 0.443609", \
          "0.26943, 0.326024, 0.479896", \
          "0.3844, 0.441142, 0.594984" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0228848, 0.0501107, 0.14111", \
          "0.0229019, 0.0500865, 0.141125", \
          "0.0233766, 0.0498296, 0.141082" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.276523, 0.331879, 0.494474", \
          "0.312291, 0.367574, 0.530192", \
          "0.426776, 0.48211, 0.644749" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0203538, 0.043368, 0.122385", \
          "0.0202654, 0.0432649, 0.122357", \
          "0.0196263, 0.0435027, 0.122473" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0197808, 0.0199151, 0.0200683", \
          "0.0195137, 0.0196465, 0.0197985", \
          "0.0192408, 0.019362, 0.0195115" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0204478, 0.0205383, 0.0206447", \
          "0.0201773, 0.0202658, 0.0203722", \
          "0.019985, 0.020081, 0.0201888" \
          );
        }
      }
    }
    pin (QN1) {
      direction : output;
      function : "IQN1";
      max_capacitance : 0.03;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
          "0.231683, 0.288542, 0.442448", \
          "0.267944, 0.324842, 0.47874", \
          "0.383045, 0.439958, 0.593849" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0221418, 0.0493264, 0.140455", \
          "0.022075, 0.0492731, 0.140462", \
          "0.0229179, 0.0493786, 0.140305" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.275468, 0.330934, 0.493605", \
          "0.311242, 0.366629, 0.529324", \
          "0.425609, 0.481193, 0.643878" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0197528, 0.0427234, 0.12181", \
          "0.0194712, 0.0428586, 0.121805", \
          "0.0195366, 0.0429251, 0.121954" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0196324, 0.0197662, 0.0199208", \
          "0.0193653, 0.0194976, 0.0196509", \
          "0.0190945, 0.019215, 0.0193637" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0204072, 0.020501, 0.020612", \
          "0.0201363, 0.0202285, 0.0203396", \
          "0.0199442, 0.0200433, 0.0201568" \
          );
        }
      }
    }
  }
}
