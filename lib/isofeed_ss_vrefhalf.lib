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
          "0.131098, 0.205061, 0.434801", \
          "0.108371, 0.181479, 0.410753", \
          "0.0314039, 0.104896, 0.334373" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0939665, 0.16247, 0.377734", \
          "0.0976501, 0.162336, 0.377524", \
          "0.117991, 0.177839, 0.385682" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.111278, 0.178445, 0.385616", \
          "0.144428, 0.209816, 0.416547", \
          "0.301072, 0.356924, 0.545313" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.164186, 0.286203, 0.65326", \
          "0.163506, 0.285421, 0.652958", \
          "0.219233, 0.31386, 0.653602" \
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
          "0.13263, 0.206645, 0.436428", \
          "0.10985, 0.182976, 0.412327", \
          "0.0320306, 0.105728, 0.335917" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0939979, 0.162443, 0.377699", \
          "0.0975849, 0.162318, 0.377503", \
          "0.118266, 0.17845, 0.38615" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.110738, 0.17801, 0.385272", \
          "0.144387, 0.209807, 0.41663", \
          "0.301682, 0.357455, 0.545798" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.164169, 0.286167, 0.653176", \
          "0.163503, 0.285436, 0.652911", \
          "0.219465, 0.314072, 0.653647" \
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
          "0.0895302, 0.14493, 0.317831", \
          "0.0586492, 0.11545, 0.2875", \
          "-0.0636675, 0.0002587, 0.174868" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0937559, 0.16228, 0.377387", \
          "0.101919, 0.166373, 0.377411", \
          "0.147539, 0.198187, 0.391523" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0971423, 0.163008, 0.369029", \
          "0.13364, 0.197116, 0.401736", \
          "0.307313, 0.357857, 0.541106" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.163515, 0.285564, 0.652943", \
          "0.163039, 0.284917, 0.652711", \
          "0.225403, 0.31754, 0.65346" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0110424, 0.0110759, 0.0110404", \
          "0.0137092, 0.0137313, 0.0137114", \
          "0.0254258, 0.0250668, 0.0245321" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00140649, 0.00281458, 0.00714696", \
          "0.00149908, 0.00277524, 0.0070949", \
          "0.0049594, 0.00537902, 0.00834064" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0111127, 0.0111491, 0.0111156", \
          "0.0137704, 0.0137972, 0.0137825", \
          "0.0254794, 0.0251233, 0.0245946" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00140868, 0.00282519, 0.00716659", \
          "0.00149897, 0.00277842, 0.0071081", \
          "0.00497329, 0.00538787, 0.00834891" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00877533, 0.00877926, 0.00874328", \
          "0.010998, 0.0109834, 0.0109356", \
          "0.0198795, 0.0196387, 0.0193293" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00158987, 0.00289693, 0.00712888", \
          "0.0018818, 0.00301725, 0.00716923", \
          "0.00613191, 0.00624296, 0.00887913" \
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
          "0.00757158, 0.0103689, 0.0162599", \
          "0.00764086, 0.0104355, 0.0163246", \
          "0.00881703, 0.0115727, 0.0174431" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00911456, 0.00918232, 0.00932383", \
          "0.0101986, 0.0102624, 0.0104017", \
          "0.0160199, 0.0160614, 0.0161975" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00761343, 0.0104099, 0.0163004", \
          "0.00770676, 0.010501, 0.0163895", \
          "0.00917737, 0.0119273, 0.0177898" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00953052, 0.0095978, 0.00974332", \
          "0.0106461, 0.0107063, 0.0108473", \
          "0.016181, 0.0162221, 0.0163609" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0075213, 0.0103213, 0.0162143", \
          "0.00785427, 0.0106416, 0.016529", \
          "0.0111402, 0.0138535, 0.0196925" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.010272, 0.0103429, 0.0104969", \
          "0.0117282, 0.0117958, 0.0119414", \
          "0.0186811, 0.018711, 0.0188293" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0070647, 0.00928321, 0.0138748", \
          "0.00750046, 0.00969356, 0.0142925", \
          "0.0109498, 0.0131519, 0.017746" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00746176, 0.00755034, 0.00783008", \
          "0.00906761, 0.00929553, 0.00945785", \
          "0.016181, 0.0162221, 0.0163609" \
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
          "0.0114777, 0.0115865, 0.0116905", \
          "0.0125616, 0.0126702, 0.0127741", \
          "0.0183828, 0.0184918, 0.0186071" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0121718, 0.0139155, 0.0185767", \
          "0.0122413, 0.0139842, 0.0186448", \
          "0.0134102, 0.0151531, 0.0198129" \
          );
        }
      }
      internal_power () {
        related_pin : "BN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.011895, 0.0120043, 0.0121114", \
          "0.0130098, 0.0131189, 0.0132257", \
          "0.0185447, 0.0186542, 0.0187717" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0122142, 0.0139571, 0.0186178", \
          "0.0123068, 0.0140501, 0.0187115", \
          "0.0137692, 0.0155118, 0.0201716" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0126376, 0.0127468, 0.012853", \
          "0.0140942, 0.0142034, 0.0143092", \
          "0.0210377, 0.021142, 0.0212482" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0121217, 0.0138651, 0.0185265", \
          "0.0124535, 0.0141962, 0.0188571", \
          "0.0157302, 0.0174697, 0.0221272" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00983447, 0.00994898, 0.0100636", \
          "0.0114399, 0.0117004, 0.0118176", \
          "0.0185447, 0.0186542, 0.0187717" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0113038, 0.0130308, 0.017743", \
          "0.0117347, 0.0134619, 0.018173", \
          "0.0152489, 0.01696, 0.0216742" \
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
          "0.0123468, 0.0124766, 0.0126641", \
          "0.0122787, 0.0122903, 0.01247", \
          "0.0121211, 0.0121066, 0.0122618" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00505537, 0.00519882, 0.00532514", \
          "0.00485334, 0.00499316, 0.00510185", \
          "0.00463579, 0.00474566, 0.00489962" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0115425, 0.0116686, 0.011833", \
          "0.0114276, 0.0115488, 0.0117109", \
          "0.0114204, 0.0115077, 0.011655" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00539781, 0.00554657, 0.00572913", \
          "0.00526702, 0.00541073, 0.00559096", \
          "0.00501158, 0.00511879, 0.00527752" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0109213, 0.0110443, 0.0112067", \
          "0.0107855, 0.0109008, 0.0110592", \
          "0.0106464, 0.010717, 0.0108523" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00628039, 0.00643007, 0.00661576", \
          "0.00615626, 0.00629499, 0.00647152", \
          "0.00597269, 0.0060633, 0.00621088" \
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
          "0.00505103, 0.00519595, 0.00538063", \
          "0.00485, 0.00499075, 0.00516981", \
          "0.00463399, 0.00474422, 0.00489877" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.01234, 0.0124722, 0.0126618", \
          "0.0121614, 0.0122869, 0.0124681", \
          "0.0120094, 0.0121047, 0.0122605" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00563215, 0.00577241, 0.00594113", \
          "0.00549722, 0.0054071, 0.00558927", \
          "0.00535255, 0.00545174, 0.00559064" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0116346, 0.0117673, 0.0119547", \
          "0.0115041, 0.0116286, 0.011806", \
          "0.011418, 0.0115059, 0.0116538" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00605208, 0.00619688, 0.00637244", \
          "0.00594273, 0.00608041, 0.00624848", \
          "0.00573452, 0.00583052, 0.00597238" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0108072, 0.0109372, 0.0112057", \
          "0.0106801, 0.0108036, 0.0110582", \
          "0.0105186, 0.0106011, 0.0108516" \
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
          "0.0165706, 0.0166492, 0.0167341", \
          "0.0164402, 0.0165174, 0.0166014", \
          "0.0161385, 0.0162147, 0.0162974" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0160583, 0.0161707, 0.0162946", \
          "0.0159335, 0.0160444, 0.0161672", \
          "0.0156058, 0.0157103, 0.0158299" \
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
          "0.0165369, 0.016619, 0.0167073", \
          "0.0164067, 0.0164872, 0.0165746", \
          "0.016105, 0.0161844, 0.0162704" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0159377, 0.0160497, 0.016175", \
          "0.015813, 0.0159235, 0.0160476", \
          "0.0154857, 0.01559, 0.0157106" \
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
          "0.0160593, 0.0161721, 0.0162967", \
          "0.0159342, 0.0160456, 0.0161691", \
          "0.0156063, 0.0157112, 0.0158314" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0165716, 0.0166506, 0.0167363", \
          "0.016441, 0.0165187, 0.0166034", \
          "0.016139, 0.0162155, 0.016299" \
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
          "0.0159386, 0.016051, 0.016177", \
          "0.0158137, 0.0159247, 0.0160495", \
          "0.0154862, 0.0155908, 0.0157122" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0165378, 0.0166204, 0.0167095", \
          "0.0164074, 0.0164885, 0.0165766", \
          "0.0161055, 0.0161852, 0.016272" \
          );
        }
      }
    }
  }
}
