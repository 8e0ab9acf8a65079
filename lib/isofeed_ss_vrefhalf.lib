library (isofeed_ss_vrefhalf) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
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
    cell_leakage_power : 1.52374e+07;
    leakage_power () {
      value : 258.712;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 442.842;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 562.984;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 3.03002e+07;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 562.984;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 3.03002e+07;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 3.0585e+07;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 3.07116e+07;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00507155;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00526344;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00318081;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00189567;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00406132;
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
          "0.277158, 0.408492, 0.818509", \
          "0.25232, 0.384184, 0.797009", \
          "0.182514, 0.322198, 0.734676" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.275716, 0.459086, 1.04528", \
          "0.27507, 0.458319, 1.04463", \
          "0.301006, 0.477617, 1.05049" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.118441, 0.186129, 0.395851", \
          "0.14899, 0.216257, 0.426162", \
          "0.275611, 0.344041, 0.545244" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.160578, 0.262516, 0.581851", \
          "0.159968, 0.262039, 0.581663", \
          "0.212263, 0.289951, 0.583481" \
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
          "0.2806, 0.41204, 0.822081", \
          "0.255523, 0.387543, 0.800357", \
          "0.184425, 0.325191, 0.737633" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.275749, 0.459049, 1.04523", \
          "0.275104, 0.458309, 1.04461", \
          "0.302757, 0.478888, 1.05063" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.117407, 0.185166, 0.395142", \
          "0.148609, 0.215951, 0.426105", \
          "0.275986, 0.344465, 0.545787" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.160523, 0.262468, 0.581592", \
          "0.15996, 0.262014, 0.581445", \
          "0.212826, 0.290276, 0.583336" \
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
          "0.229864, 0.360051, 0.765098", \
          "0.20564, 0.335733, 0.74106", \
          "0.125225, 0.255349, 0.656472" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.258215, 0.440754, 1.01291", \
          "0.258037, 0.440597, 1.01274", \
          "0.285315, 0.457989, 1.01902" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0994992, 0.166085, 0.374985", \
          "0.132885, 0.198285, 0.406598", \
          "0.273786, 0.338347, 0.534085" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.15975, 0.262025, 0.581493", \
          "0.159779, 0.261465, 0.581323", \
          "0.228305, 0.299246, 0.584066" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00411133, 0.004051, 0.00360579", \
          "0.00407145, 0.00402209, 0.0036141", \
          "0.00454607, 0.00406468, 0.00365859" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00158175, 0.00264823, 0.00575041", \
          "0.00153196, 0.00257675, 0.00569954", \
          "0.00295585, 0.00368531, 0.00617894" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00411079, 0.00405053, 0.00360245", \
          "0.0040713, 0.00402196, 0.00361125", \
          "0.00455288, 0.00405521, 0.0036566" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00162173, 0.00269336, 0.00580289", \
          "0.00156521, 0.00261521, 0.00574721", \
          "0.00299473, 0.00372448, 0.00621983" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00385002, 0.00382104, 0.00346868", \
          "0.00383977, 0.00381411, 0.00348208", \
          "0.00433158, 0.0039946, 0.00353263" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00165563, 0.00264675, 0.00568619", \
          "0.00175794, 0.00268348, 0.0056916", \
          "0.00372543, 0.00426386, 0.00646672" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 27.2160;
    cell_leakage_power : 1.26022e+07;
    leakage_power () {
      value : 196384;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 2.49602e+07;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 2.49605e+07;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 280503;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 2.49605e+07;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 280504;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 549932;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 2.46292e+07;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00300282;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00322656;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00590035;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00156429;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00186753;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00345431;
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
          "0.31533, 0.427885, 0.661886", \
          "0.347014, 0.459547, 0.693544", \
          "0.468963, 0.581152, 0.815098" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.101166, 0.188194, 0.450928", \
          "0.101342, 0.188296, 0.450977", \
          "0.10158, 0.188724, 0.451112" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.311391, 0.410115, 0.610192", \
          "0.286963, 0.385654, 0.585716", \
          "0.294, 0.394062, 0.593932" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0870174, 0.160369, 0.375995", \
          "0.0870216, 0.160405, 0.376022", \
          "0.0909811, 0.16253, 0.376344" \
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
          "0.309569, 0.422125, 0.656118", \
          "0.340765, 0.45329, 0.68728", \
          "0.479278, 0.591409, 0.825291" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.101342, 0.188271, 0.450972", \
          "0.101195, 0.188262, 0.450956", \
          "0.101488, 0.188723, 0.451127" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.325495, 0.424872, 0.625842", \
          "0.302127, 0.401488, 0.60245", \
          "0.2956, 0.396107, 0.597089" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.087927, 0.161277, 0.377417", \
          "0.0880757, 0.161444, 0.377464", \
          "0.091595, 0.163426, 0.378111" \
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
          "0.303999, 0.416571, 0.650588", \
          "0.321566, 0.434044, 0.668015", \
          "0.438266, 0.550158, 0.783872" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.101201, 0.188225, 0.450938", \
          "0.101166, 0.188275, 0.45096", \
          "0.102643, 0.189542, 0.451403" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.357377, 0.456604, 0.657428", \
          "0.348045, 0.44696, 0.647426", \
          "0.362101, 0.462832, 0.663694" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0875771, 0.160963, 0.376966", \
          "0.0872239, 0.160724, 0.376605", \
          "0.0931299, 0.163696, 0.377363" \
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
          "0.194583, 0.280766, 0.460431", \
          "0.217918, 0.303973, 0.483796", \
          "0.33067, 0.418602, 0.598839" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0736481, 0.13873, 0.348419", \
          "0.0737415, 0.139127, 0.348631", \
          "0.08329, 0.142898, 0.349439" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.287062, 0.384737, 0.584939", \
          "0.280835, 0.379045, 0.579799", \
          "0.2956, 0.396107, 0.597089" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0851449, 0.158472, 0.377443", \
          "0.0852027, 0.160745, 0.377422", \
          "0.091595, 0.163426, 0.378111" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00763457, 0.0104257, 0.0162329", \
          "0.0076658, 0.0104555, 0.016262", \
          "0.00861715, 0.011373, 0.0171669" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00249659, 0.0015489, 0.000923061", \
          "0.00249718, 0.00154934, 0.000923205", \
          "0.00246836, 0.0015175, 0.00090785" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00768743, 0.0104794, 0.0162874", \
          "0.00773937, 0.0105291, 0.0163361", \
          "0.00895972, 0.0117123, 0.0175012" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0025935, 0.00162996, 0.000980438", \
          "0.00259401, 0.0016291, 0.000978264", \
          "0.00257838, 0.00161177, 0.000970147" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00750799, 0.0102723, 0.0160211", \
          "0.00775561, 0.0105111, 0.016254", \
          "0.0105859, 0.0132724, 0.0189715" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00256509, 0.00160648, 0.000964137", \
          "0.00254073, 0.00158851, 0.00095354", \
          "0.00259008, 0.00159066, 0.000935799" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00705616, 0.00930736, 0.0138498", \
          "0.00740915, 0.00963979, 0.0141871", \
          "0.010541, 0.012738, 0.0172709" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00240112, 0.00149117, 0.000968272", \
          "0.00240097, 0.00159587, 0.000968302", \
          "0.00257838, 0.00161177, 0.000970147" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 27.2160;
    cell_leakage_power : 1.26024e+07;
    leakage_power () {
      value : 196436;
      when : "!AN&!BN&!CIN";
    }
    leakage_power () {
      value : 2.49606e+07;
      when : "!AN&!BN&CIN";
    }
    leakage_power () {
      value : 2.49609e+07;
      when : "!AN&BN&!CIN";
    }
    leakage_power () {
      value : 280555;
      when : "!AN&BN&CIN";
    }
    leakage_power () {
      value : 2.49609e+07;
      when : "AN&!BN&!CIN";
    }
    leakage_power () {
      value : 280556;
      when : "AN&!BN&CIN";
    }
    leakage_power () {
      value : 549983;
      when : "AN&BN&!CIN";
    }
    leakage_power () {
      value : 2.46296e+07;
      when : "AN&BN&CIN";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00300241;
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00322608;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.00589863;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00156429;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00186696;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00345426;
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
          "0.380855, 0.42568, 0.537605", \
          "0.356408, 0.401267, 0.513188", \
          "0.364564, 0.409697, 0.52164" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0389101, 0.0791613, 0.230573", \
          "0.0391055, 0.0791866, 0.230564", \
          "0.0397778, 0.0794343, 0.230592" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.410836, 0.474513, 0.650036", \
          "0.442463, 0.506174, 0.681706", \
          "0.564326, 0.628037, 0.803573" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0474863, 0.111271, 0.342239", \
          "0.047403, 0.111417, 0.342186", \
          "0.0473112, 0.111373, 0.342201" \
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
          "0.395289, 0.44023, 0.55217", \
          "0.371958, 0.416911, 0.52886", \
          "0.366425, 0.411612, 0.52357" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0392884, 0.0790098, 0.230536", \
          "0.039315, 0.0790259, 0.230549", \
          "0.0397924, 0.0795551, 0.230657" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.405039, 0.468744, 0.644271", \
          "0.436227, 0.499928, 0.67546", \
          "0.57461, 0.638317, 0.813854" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0475039, 0.111423, 0.342187", \
          "0.0472583, 0.111248, 0.342216", \
          "0.0473066, 0.111357, 0.342198" \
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
          "0.427039, 0.47196, 0.583915", \
          "0.417622, 0.462477, 0.574397", \
          "0.433119, 0.478316, 0.590297" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0393941, 0.0791628, 0.230567", \
          "0.038953, 0.0791965, 0.230575", \
          "0.0400507, 0.0794745, 0.230619" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.399474, 0.463176, 0.638709", \
          "0.41703, 0.480718, 0.656244", \
          "0.533647, 0.597373, 0.772886" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0472609, 0.11125, 0.342222", \
          "0.047416, 0.111264, 0.342198", \
          "0.0473804, 0.111435, 0.342156" \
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
          "0.355841, 0.400487, 0.512401", \
          "0.349648, 0.394458, 0.506386", \
          "0.366425, 0.411612, 0.52357" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0387761, 0.0786964, 0.230462", \
          "0.0382799, 0.0790371, 0.230574", \
          "0.0397924, 0.0795551, 0.230657" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.273166, 0.334081, 0.509463", \
          "0.296467, 0.357409, 0.532803", \
          "0.411442, 0.472412, 0.64777" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0395415, 0.107581, 0.340949", \
          "0.0398119, 0.107697, 0.340912", \
          "0.0405074, 0.107884, 0.340981" \
          );
        }
      }
      internal_power () {
        related_pin : "AN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0024369, 0.00164083, 0.000941034", \
          "0.00243924, 0.00164123, 0.000940944", \
          "0.00241789, 0.0016128, 0.000919113" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0122004, 0.0138582, 0.0182485", \
          "0.0122302, 0.0138887, 0.0182793", \
          "0.013175, 0.0148331, 0.0192228" \
          );
        }
      }
      internal_power () {
        related_pin : "BN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00252816, 0.00172603, 0.00101089", \
          "0.00252762, 0.00172484, 0.00100889", \
          "0.00251745, 0.00170644, 0.000995429" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0122531, 0.0139119, 0.0183035", \
          "0.0123047, 0.0139634, 0.0183551", \
          "0.0135173, 0.0151757, 0.0195666" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00250335, 0.00170257, 0.000990168", \
          "0.00247888, 0.00168098, 0.000975769", \
          "0.00250336, 0.00168824, 0.00096365" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0120484, 0.0136903, 0.0180357", \
          "0.0122952, 0.0139368, 0.0182819", \
          "0.0151126, 0.0167531, 0.0210958" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00236385, 0.00158485, 0.000912044", \
          "0.00236031, 0.00169087, 0.000991455", \
          "0.00251745, 0.00170644, 0.000995429" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0112727, 0.0129072, 0.0173489", \
          "0.0116221, 0.0132571, 0.0176988", \
          "0.0147834, 0.0164073, 0.0208485" \
          );
        }
      }
    }
  }
  cell (mirror_adder) {
    area : 34.4736;
    cell_leakage_power : 1964.7;
    leakage_power () {
      value : 1439.31;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 1849.93;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 1976.4;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 1813.4;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 2166.25;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 1961.55;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 2122.5;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 2388.25;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0122311;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0115999;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.0100954;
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
          "0.345527, 0.383811, 0.480078", \
          "0.372239, 0.410435, 0.506705", \
          "0.472142, 0.50797, 0.604232" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.044088, 0.0792778, 0.205373", \
          "0.0377995, 0.0793042, 0.205388", \
          "0.0379165, 0.0791252, 0.205371" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.310475, 0.347884, 0.437365", \
          "0.34251, 0.379966, 0.467643", \
          "0.452748, 0.489963, 0.577433" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0385102, 0.0712826, 0.174891", \
          "0.0386741, 0.0715081, 0.174904", \
          "0.0388069, 0.0715847, 0.171788" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.328847, 0.364412, 0.460025", \
          "0.360695, 0.396198, 0.49183", \
          "0.464568, 0.501893, 0.598234" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.039013, 0.076745, 0.205929", \
          "0.0386447, 0.0766105, 0.205907", \
          "0.0423664, 0.0787153, 0.20535" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.303169, 0.341399, 0.429649", \
          "0.336647, 0.374907, 0.463207", \
          "0.442478, 0.480367, 0.568634" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0391547, 0.0726669, 0.173026", \
          "0.0396347, 0.0725532, 0.173138", \
          "0.0399305, 0.0728276, 0.173132" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.324805, 0.360212, 0.45582", \
          "0.352445, 0.387842, 0.483443", \
          "0.463351, 0.498459, 0.594055" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0389795, 0.0766742, 0.205915", \
          "0.0391467, 0.0766403, 0.20591", \
          "0.0396175, 0.0768326, 0.205966" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.295937, 0.334138, 0.422411", \
          "0.326223, 0.364382, 0.452669", \
          "0.438771, 0.476168, 0.564351" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.039757, 0.0726938, 0.173125", \
          "0.0397424, 0.0726096, 0.173169", \
          "0.0396512, 0.072857, 0.173208" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0123752, 0.0124984, 0.012677", \
          "0.0122931, 0.0123071, 0.0124803", \
          "0.0121288, 0.0121167, 0.0122687" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00507365, 0.00521228, 0.00532877", \
          "0.00486799, 0.00500452, 0.005106", \
          "0.00464372, 0.00475238, 0.00490408" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0115575, 0.0116791, 0.0118383", \
          "0.0114389, 0.0115572, 0.0117154", \
          "0.011432, 0.0115177, 0.0116618" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00542385, 0.00556455, 0.00573791", \
          "0.00529, 0.00542804, 0.00560046", \
          "0.00502395, 0.00512919, 0.00528434" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0109361, 0.0110547, 0.011212", \
          "0.0107967, 0.0109093, 0.0110638", \
          "0.010652, 0.0107216, 0.0108551" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00631071, 0.00645197, 0.00662748", \
          "0.0061799, 0.00631311, 0.00648195", \
          "0.0059853, 0.00607396, 0.006218" \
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
          "0.18411, 0.229294, 0.335962", \
          "0.216189, 0.261389, 0.367995", \
          "0.326369, 0.372883, 0.479657" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0425185, 0.0829867, 0.213703", \
          "0.0426201, 0.0831658, 0.213738", \
          "0.0456554, 0.0850441, 0.214073" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.231158, 0.281879, 0.386918", \
          "0.25773, 0.308413, 0.413407", \
          "0.355453, 0.406555, 0.511639" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0496947, 0.0880196, 0.190263", \
          "0.049671, 0.0880007, 0.190218", \
          "0.0518605, 0.0889974, 0.19055" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.168309, 0.213633, 0.319703", \
          "0.199384, 0.245163, 0.352539", \
          "0.317693, 0.364533, 0.470551" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0429718, 0.0834471, 0.21323", \
          "0.0427041, 0.0846541, 0.214596", \
          "0.0472377, 0.0857139, 0.213349" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.213171, 0.263918, 0.369125", \
          "0.240721, 0.291407, 0.396545", \
          "0.354629, 0.405598, 0.510735" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.049837, 0.088165, 0.190409", \
          "0.0497903, 0.0881085, 0.190324", \
          "0.0518677, 0.089071, 0.190534" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.161988, 0.20715, 0.313703", \
          "0.193091, 0.238239, 0.344751", \
          "0.310531, 0.357774, 0.464467" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0423751, 0.0830913, 0.213672", \
          "0.0427349, 0.083049, 0.213697", \
          "0.0481233, 0.0864916, 0.213976" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.197046, 0.246332, 0.353794", \
          "0.225022, 0.274231, 0.381511", \
          "0.33947, 0.389407, 0.496583" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0476239, 0.0857225, 0.193784", \
          "0.0476205, 0.0857695, 0.193771", \
          "0.0515735, 0.0878257, 0.194385" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.00507155, 0.00521069, 0.00538837", \
          "0.00486612, 0.00500305, 0.00517679", \
          "0.00464251, 0.00475138, 0.00490346" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0123715, 0.0124956, 0.0126753", \
          "0.0121845, 0.0123049, 0.0124789", \
          "0.0120218, 0.0121152, 0.0122677" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00564551, 0.00578302, 0.00594748", \
          "0.00550759, 0.0054259, 0.0055993", \
          "0.00535828, 0.00545664, 0.00559391" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0116682, 0.0117926, 0.0119692", \
          "0.0115277, 0.0116471, 0.0118174", \
          "0.0114303, 0.0115164, 0.0116609" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00607227, 0.0062115, 0.00638024", \
          "0.00595851, 0.0060925, 0.00625538", \
          "0.00574282, 0.00583749, 0.00597692" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0108271, 0.0109516, 0.0112113", \
          "0.0106956, 0.0108155, 0.0110631", \
          "0.0105269, 0.0106081, 0.0108546" \
          );
        }
      }
    }
  }
  cell (ms_reg2) {
    area : 58.0608;
    cell_leakage_power : 2558.75;
    leakage_power () {
      value : 2409.11;
      when : "!CK&!D0&!D1";
    }
    leakage_power () {
      value : 2595.2;
      when : "!CK&!D0&D1";
    }
    leakage_power () {
      value : 2610.17;
      when : "CK&D0&!D1";
    }
    leakage_power () {
      value : 2620.54;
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
      capacitance : 0.00321243;
    }
    pin (D0) {
      direction : input;
      capacitance : 0.0055287;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "-0.102865, 0.0292969", \
          "-0.268099, -0.128385" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.0110677, 0.143229", \
          "-0.094401, 0.0547526" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "0.119141, 0.0338542", \
          "0.286979, 0.18125" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "-0.00130208, -0.0976562", \
          "0.113281, -0.0151042" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.00543264;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "-0.102865, 0.0292969", \
          "-0.268099, -0.128385" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "0.0110677, 0.143229", \
          "-0.094401, 0.0547526" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
          "0.119141, 0.0338542", \
          "0.286979, 0.18125" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
          "-0.00130208, -0.0976562", \
          "0.113281, -0.0151042" \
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
          "0.401778, 0.43826, 0.537125", \
          "0.438501, 0.474981, 0.573847", \
          "0.571192, 0.607608, 0.706506" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0702366, 0.106003, 0.234512", \
          "0.0702283, 0.106001, 0.234511", \
          "0.0701579, 0.105937, 0.234465" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.324626, 0.364411, 0.459805", \
          "0.361765, 0.401544, 0.496933", \
          "0.496174, 0.535969, 0.63142" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0798847, 0.110294, 0.211157", \
          "0.0798957, 0.110275, 0.211156", \
          "0.0799606, 0.110632, 0.211327" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0165783, 0.0166546, 0.0167368", \
          "0.0164464, 0.0165219, 0.0166036", \
          "0.0161415, 0.0162167, 0.016298" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.016062, 0.0161721, 0.0162923", \
          "0.0159349, 0.016044, 0.0161633", \
          "0.0156012, 0.0157043, 0.01582" \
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
          "0.401236, 0.437767, 0.536673", \
          "0.437957, 0.474489, 0.573395", \
          "0.570648, 0.607119, 0.706051" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0702656, 0.105713, 0.234217", \
          "0.0702582, 0.105712, 0.234216", \
          "0.0700746, 0.105649, 0.234165" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.323673, 0.363494, 0.458897", \
          "0.360815, 0.400631, 0.49603", \
          "0.495244, 0.53508, 0.630537" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0799148, 0.110126, 0.210907", \
          "0.0799368, 0.110113, 0.21091", \
          "0.0801024, 0.110377, 0.211037" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0165446, 0.0166246, 0.0167126", \
          "0.016413, 0.0164919, 0.0165803", \
          "0.0161084, 0.0161869, 0.0162802" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0159413, 0.016051, 0.0161703", \
          "0.0158143, 0.0159229, 0.0160405", \
          "0.0154806, 0.0155835, 0.0156919" \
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
          "0.377089, 0.468733, 0.719445", \
          "0.414225, 0.505869, 0.756575", \
          "0.548796, 0.640369, 0.891082" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0349921, 0.0772338, 0.219149", \
          "0.0349928, 0.0771802, 0.21915", \
          "0.0349702, 0.0773204, 0.219036" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.450214, 0.539095, 0.801274", \
          "0.486938, 0.575816, 0.837997", \
          "0.61963, 0.708492, 0.970663" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0305304, 0.0694783, 0.198044", \
          "0.0305382, 0.0694852, 0.198042", \
          "0.0306173, 0.0696825, 0.197993" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0160621, 0.0161719, 0.0162909", \
          "0.0159349, 0.0160438, 0.0161618", \
          "0.015601, 0.0157038, 0.015818" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0165788, 0.0166554, 0.0167381", \
          "0.0164468, 0.0165226, 0.0166048", \
          "0.0161418, 0.0162172, 0.0162989" \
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
          "0.374878, 0.46681, 0.717582", \
          "0.41201, 0.503949, 0.754716", \
          "0.546491, 0.638455, 0.889237" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0338172, 0.0763329, 0.218039", \
          "0.0337388, 0.0763146, 0.218051", \
          "0.0340337, 0.0762136, 0.218034" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.448387, 0.537585, 0.799857", \
          "0.485109, 0.574306, 0.83658", \
          "0.617843, 0.70697, 0.969246" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0291916, 0.0685252, 0.19721", \
          "0.0292127, 0.0685249, 0.197209", \
          "0.029799, 0.0687341, 0.197151" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ( \
          "0.0159413, 0.0160508, 0.0161676", \
          "0.0158142, 0.0159226, 0.0160375", \
          "0.0154804, 0.015583, 0.0156876" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0165451, 0.0166254, 0.0167153", \
          "0.0164134, 0.0164927, 0.0165829", \
          "0.0161087, 0.0161874, 0.0162834" \
          );
        }
      }
    }
  }
}
