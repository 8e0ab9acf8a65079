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
    cell_leakage_power : 3.10993e+07;
    leakage_power () {
      value : 259.816;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 443.949;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 564.094;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 6.0772e+07;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 564.094;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 6.0772e+07;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 6.32361e+07;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 6.40121e+07;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00524996;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00534988;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00295843;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00227924;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00492067;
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
          "0.114704, 0.176678, 0.368806", \
          "0.0918533, 0.153124, 0.344809", \
          "0.0105071, 0.0739909, 0.265309" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.12339, 0.211945, 0.489816", \
          "0.133304, 0.216517, 0.489571", \
          "0.169162, 0.244664, 0.505693" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.113223, 0.181796, 0.391296", \
          "0.146302, 0.213233, 0.422092", \
          "0.303671, 0.3603, 0.549804" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.212867, 0.354185, 0.784028", \
          "0.21184, 0.353271, 0.783141", \
          "0.278631, 0.391419, 0.785014" \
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
          "0.116232, 0.178259, 0.370431", \
          "0.0933272, 0.154616, 0.346379", \
          "0.0111005, 0.0747392, 0.266695" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.123427, 0.211924, 0.489789", \
          "0.133722, 0.21654, 0.489556", \
          "0.169451, 0.245322, 0.506417" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.112658, 0.18138, 0.391038", \
          "0.146265, 0.213233, 0.42223", \
          "0.304286, 0.360847, 0.550309" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.212836, 0.354187, 0.783956", \
          "0.211908, 0.353334, 0.783103", \
          "0.278999, 0.391741, 0.785099" \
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
          "0.0883772, 0.142894, 0.314385", \
          "0.0573479, 0.11344, 0.28416", \
          "-0.0654684, -0.00216188, 0.172052" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.111159, 0.192204, 0.445818", \
          "0.120788, 0.197797, 0.445771", \
          "0.177576, 0.23814, 0.464091" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.099009, 0.166402, 0.374783", \
          "0.135502, 0.200485, 0.407305", \
          "0.309793, 0.361226, 0.545568" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.211625, 0.353467, 0.784011", \
          "0.212547, 0.352725, 0.783213", \
          "0.288469, 0.398263, 0.785902" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00373461, 0.00369894, 0.00359042", \
          "0.00372744, 0.00368031, 0.00358469", \
          "0.00527974, 0.00463877, 0.00383803" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00152142, 0.00301317, 0.00748074", \
          "0.0016071, 0.00297528, 0.00741776", \
          "0.00510009, 0.00556515, 0.00858756" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00373272, 0.00369752, 0.00358928", \
          "0.00372427, 0.00367956, 0.00358395", \
          "0.00530914, 0.0046646, 0.00384067" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00152118, 0.00302349, 0.00750138", \
          "0.00160647, 0.00297785, 0.00743081", \
          "0.00511379, 0.00557426, 0.00859446" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00312292, 0.00309271, 0.00300324", \
          "0.00335298, 0.0030905, 0.00300685", \
          "0.00510389, 0.00418297, 0.00337999" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0017019, 0.00310087, 0.0074723", \
          "0.00199239, 0.00321858, 0.00750024", \
          "0.00627531, 0.00643951, 0.00913766" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 27.2160;
    cell_leakage_power : 1.32437e+07;
    leakage_power () {
      value : 196845;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 2.62488e+07;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 2.62492e+07;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 281482;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 2.62492e+07;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 281483;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 553661;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 2.58888e+07;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00302553;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0031529;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00590152;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00119803;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00173198;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00449519;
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
          "0.28669, 0.391874, 0.615157", \
          "0.319113, 0.424245, 0.647527", \
          "0.442756, 0.547576, 0.770843" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0929129, 0.175929, 0.433062", \
          "0.0929118, 0.175978, 0.433043", \
          "0.0934048, 0.176455, 0.433201" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.296332, 0.391852, 0.588872", \
          "0.271339, 0.366786, 0.563794", \
          "0.281017, 0.377888, 0.574728" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0832098, 0.155426, 0.372124", \
          "0.083252, 0.155517, 0.372123", \
          "0.0873387, 0.1578, 0.372438" \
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
          "0.282335, 0.387486, 0.610762", \
          "0.314543, 0.419692, 0.642968", \
          "0.455454, 0.560187, 0.783392" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0929067, 0.175962, 0.433039", \
          "0.0928568, 0.175953, 0.43307", \
          "0.0932053, 0.176439, 0.433216" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.31125, 0.407329, 0.605243", \
          "0.287719, 0.38377, 0.581667", \
          "0.282263, 0.379518, 0.577423" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0840411, 0.156477, 0.373497", \
          "0.084189, 0.15663, 0.373526", \
          "0.0878673, 0.158619, 0.374172" \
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
          "0.277862, 0.383072, 0.606367", \
          "0.296733, 0.401798, 0.625065", \
          "0.416856, 0.521496, 0.744571" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0928573, 0.175909, 0.433053", \
          "0.0928608, 0.175976, 0.433073", \
          "0.095112, 0.177449, 0.433499" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.340625, 0.436569, 0.634329", \
          "0.33082, 0.426492, 0.623889", \
          "0.346184, 0.444305, 0.642293" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0837691, 0.156068, 0.373047", \
          "0.083435, 0.155825, 0.372709", \
          "0.0900063, 0.159487, 0.373621" \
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
          "0.175566, 0.254872, 0.425813", \
          "0.199623, 0.278751, 0.449829", \
          "0.312296, 0.394846, 0.566509" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0662596, 0.128693, 0.334556", \
          "0.0664252, 0.129059, 0.334691", \
          "0.0788383, 0.134181, 0.335604" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.270619, 0.365038, 0.562559", \
          "0.265597, 0.360528, 0.558185", \
          "0.282263, 0.379518, 0.577423" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0814881, 0.153753, 0.3735", \
          "0.0814949, 0.155827, 0.373494", \
          "0.0878673, 0.158619, 0.374172" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00748007, 0.0102456, 0.0160693", \
          "0.0075194, 0.0102823, 0.0161041", \
          "0.00858215, 0.0113061, 0.0171089" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00238971, 0.00147347, 0.000896916", \
          "0.00239004, 0.00147424, 0.000897306", \
          "0.00234116, 0.00143147, 0.000871189" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00752643, 0.0102924, 0.0161179", \
          "0.007591, 0.0103546, 0.0161782", \
          "0.00894748, 0.0116669, 0.0174643" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00246502, 0.00153462, 0.000934905", \
          "0.00246685, 0.00153499, 0.000933977", \
          "0.00243311, 0.0015088, 0.000917386" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00735823, 0.0101, 0.0158693", \
          "0.00764384, 0.010373, 0.0161368", \
          "0.0107249, 0.0133802, 0.0190957" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00244125, 0.0015158, 0.000923378", \
          "0.00241977, 0.00149992, 0.000915022", \
          "0.00250358, 0.00151957, 0.000907442" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00700876, 0.0092042, 0.0137461", \
          "0.0074181, 0.00958818, 0.0141373", \
          "0.0107617, 0.0129397, 0.0174838" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0022801, 0.00140412, 0.000915038", \
          "0.00228067, 0.00149114, 0.000915044", \
          "0.00243311, 0.0015088, 0.000917386" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 27.2160;
    cell_leakage_power : 1.32439e+07;
    leakage_power () {
      value : 196897;
      when : "!AN&!BN&!CIN";
    }
    leakage_power () {
      value : 2.62492e+07;
      when : "!AN&!BN&CIN";
    }
    leakage_power () {
      value : 2.62496e+07;
      when : "!AN&BN&!CIN";
    }
    leakage_power () {
      value : 281534;
      when : "!AN&BN&CIN";
    }
    leakage_power () {
      value : 2.62496e+07;
      when : "AN&!BN&!CIN";
    }
    leakage_power () {
      value : 281535;
      when : "AN&!BN&CIN";
    }
    leakage_power () {
      value : 553713;
      when : "AN&BN&!CIN";
    }
    leakage_power () {
      value : 2.58892e+07;
      when : "AN&BN&CIN";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00302513;
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00315242;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.00589982;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00119803;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00173147;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00449515;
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
          "0.364148, 0.40844, 0.520289", \
          "0.339177, 0.383445, 0.495286", \
          "0.34993, 0.394485, 0.506343" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0377729, 0.0782888, 0.230353", \
          "0.0377466, 0.078458, 0.23037", \
          "0.0383427, 0.0786601, 0.230398" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.37751, 0.44043, 0.615924", \
          "0.409945, 0.472835, 0.648304", \
          "0.533532, 0.596458, 0.771935" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0453398, 0.110355, 0.341854", \
          "0.0454617, 0.110336, 0.341884", \
          "0.0453752, 0.110389, 0.341853" \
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
          "0.379311, 0.423743, 0.53562", \
          "0.355815, 0.40026, 0.512138", \
          "0.351353, 0.395988, 0.507866" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0383419, 0.0786702, 0.230422", \
          "0.0383877, 0.0786799, 0.230423", \
          "0.038493, 0.0786265, 0.230413" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.373174, 0.436062, 0.61153", \
          "0.405358, 0.468265, 0.643767", \
          "0.546191, 0.609097, 0.78458" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0454622, 0.110331, 0.341882", \
          "0.0453154, 0.110304, 0.341871", \
          "0.045308, 0.110267, 0.34188" \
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
          "0.408575, 0.452974, 0.564846", \
          "0.398765, 0.443059, 0.554905", \
          "0.415962, 0.460725, 0.572627" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0383501, 0.0786022, 0.230393", \
          "0.0378009, 0.0785248, 0.230383", \
          "0.0391695, 0.0790604, 0.230486" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.368694, 0.431601, 0.607104", \
          "0.387554, 0.450436, 0.625918", \
          "0.507837, 0.570725, 0.746173" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0453151, 0.110304, 0.341879", \
          "0.0453059, 0.110186, 0.341876", \
          "0.0455233, 0.110273, 0.341879" \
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
          "0.337682, 0.381813, 0.493675", \
          "0.332685, 0.37697, 0.488843", \
          "0.351353, 0.395988, 0.507866" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0378822, 0.078234, 0.230307", \
          "0.0377931, 0.0783115, 0.230343", \
          "0.038493, 0.0786265, 0.230413" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.249881, 0.310407, 0.485707", \
          "0.273904, 0.33445, 0.509725", \
          "0.390149, 0.450684, 0.625981" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0382099, 0.107055, 0.340673", \
          "0.0385127, 0.107092, 0.340709", \
          "0.0389606, 0.107218, 0.340748" \
          );
        }
      }
      internal_power () {
        related_pin : "AN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00232173, 0.00154112, 0.000883603", \
          "0.00232041, 0.00154066, 0.000883011", \
          "0.00229006, 0.00150141, 0.000850907" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0120529, 0.0137776, 0.0183858", \
          "0.0120924, 0.0138163, 0.0184239", \
          "0.0131478, 0.0148717, 0.0194783" \
          );
        }
      }
      internal_power () {
        related_pin : "BN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00239404, 0.00160321, 0.000930083", \
          "0.00239489, 0.00160335, 0.000929231", \
          "0.00237532, 0.00158009, 0.000911174" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0121008, 0.0138254, 0.018435", \
          "0.0121645, 0.0138896, 0.0184999", \
          "0.0135128, 0.015237, 0.0198457" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00237291, 0.0015849, 0.000915719", \
          "0.0023484, 0.00156687, 0.000904303", \
          "0.00239914, 0.00158943, 0.0009032" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0119084, 0.0136169, 0.0181811", \
          "0.0121928, 0.0139007, 0.0184644", \
          "0.0152644, 0.0169691, 0.0215295" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00223823, 0.00147398, 0.000842941", \
          "0.00223715, 0.00156271, 0.000905592", \
          "0.00237532, 0.00158009, 0.000911174" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0112263, 0.0129356, 0.0175968", \
          "0.0116307, 0.0133403, 0.0180004", \
          "0.015038, 0.0167315, 0.0213946" \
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
          "0.0123464, 0.0124762, 0.0126636", \
          "0.0122782, 0.0122898, 0.0124694", \
          "0.0121202, 0.0121058, 0.0122609" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00505506, 0.00519848, 0.00532469", \
          "0.00485295, 0.00499273, 0.00510131", \
          "0.00463506, 0.0047449, 0.00489878" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0115422, 0.0116682, 0.0118325", \
          "0.0114271, 0.0115483, 0.0117102", \
          "0.0114196, 0.011507, 0.0116541" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00539751, 0.00554624, 0.00572871", \
          "0.00526663, 0.00541031, 0.00559046", \
          "0.00501086, 0.00511804, 0.00527669" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0109209, 0.0110439, 0.0112063", \
          "0.0107851, 0.0109003, 0.0110586", \
          "0.0106456, 0.0107162, 0.0108513" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00628008, 0.00642972, 0.00661533", \
          "0.00615585, 0.00629455, 0.00647099", \
          "0.00597192, 0.0060625, 0.00620999" \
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
          "0.00505084, 0.00519572, 0.0053803", \
          "0.00484972, 0.00499043, 0.0051694", \
          "0.00463338, 0.00474357, 0.00489802" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0123398, 0.0124719, 0.0126614", \
          "0.0121611, 0.0122865, 0.0124676", \
          "0.0120087, 0.0121039, 0.0122596" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00563195, 0.00577217, 0.00594076", \
          "0.00549691, 0.0054068, 0.00558887", \
          "0.00535185, 0.00545098, 0.00558977" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0116344, 0.011767, 0.0119543", \
          "0.0115038, 0.0116282, 0.0118056", \
          "0.0114174, 0.0115052, 0.011653" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00605189, 0.00619664, 0.00637209", \
          "0.00594243, 0.00608006, 0.00624801", \
          "0.00573382, 0.00582977, 0.00597152" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.010807, 0.0109369, 0.0112054", \
          "0.0106798, 0.0108032, 0.0110578", \
          "0.010518, 0.0106004, 0.0108508" \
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
          "0.01657, 0.0166484, 0.0167332", \
          "0.0164394, 0.0165165, 0.0166002", \
          "0.0161369, 0.0162129, 0.0162953" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0160547, 0.0161666, 0.016289", \
          "0.0159287, 0.0160391, 0.0161602", \
          "0.015597, 0.0157008, 0.0158175" \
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
          "0.0165363, 0.0166184, 0.0167091", \
          "0.016406, 0.0164865, 0.016577", \
          "0.0161038, 0.0161831, 0.0162776" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.015934, 0.0160455, 0.016167", \
          "0.0158081, 0.015918, 0.0160374", \
          "0.0154764, 0.0155799, 0.0156895" \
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
          "0.0160551, 0.0161668, 0.0162879", \
          "0.0159289, 0.0160392, 0.016159", \
          "0.0155969, 0.0157005, 0.0158157" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0165708, 0.0166497, 0.0167349", \
          "0.0164401, 0.0165176, 0.0166018", \
          "0.0161373, 0.0162136, 0.0162964" \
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
          "0.0159343, 0.0160457, 0.0161647", \
          "0.0158083, 0.015918, 0.0160348", \
          "0.0154763, 0.0155796, 0.0156853" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0165372, 0.0166197, 0.0167121", \
          "0.0164067, 0.0164876, 0.0165799", \
          "0.0161042, 0.0161838, 0.016281" \
          );
        }
      }
    }
  }
}
