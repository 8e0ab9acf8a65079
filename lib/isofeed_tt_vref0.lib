library (isofeed_tt_vref0) {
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
    cell_leakage_power : 3.03826e+07;
    leakage_power () {
      value : 93.4919;
      when : "!A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 27.9115;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 121.118;
      when : "!A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 27.9115;
      when : "!A&!B&CI&CLK";
    }
    leakage_power () {
      value : 139.825;
      when : "!A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 27.9115;
      when : "!A&B&!CI&CLK";
    }
    leakage_power () {
      value : 1.18869e+08;
      when : "!A&B&CI&!CLK";
    }
    leakage_power () {
      value : 27.9115;
      when : "!A&B&CI&CLK";
    }
    leakage_power () {
      value : 139.825;
      when : "A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 27.9115;
      when : "A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 1.18869e+08;
      when : "A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 27.9115;
      when : "A&!B&CI&CLK";
    }
    leakage_power () {
      value : 1.23429e+08;
      when : "A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 27.9115;
      when : "A&B&!CI&CLK";
    }
    leakage_power () {
      value : 1.24955e+08;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 27.9115;
      when : "A&B&CI&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00539959;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0054985;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00306673;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0030502;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00499848;
    }
    pin (VREF) {
      direction : input;
    }
    pin (CON) {
      direction : output;
      function : "(!CLK&!((A&B)|(A&CI)|(B&CI)))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0717861, 0.11133, 0.233482", \
          "0.0495396, 0.0915689, 0.212582", \
          "-0.015279, 0.028237, 0.147579" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0790617, 0.135931, 0.314652", \
          "0.0895689, 0.142478, 0.315402", \
          "0.134373, 0.177617, 0.336324" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0703896, 0.110206, 0.231909", \
          "0.104385, 0.14148, 0.262171", \
          "0.245987, 0.285467, 0.393457" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.123078, 0.200524, 0.438554", \
          "0.12823, 0.201042, 0.440026", \
          "0.220747, 0.268495, 0.467466" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0727297, 0.11231, 0.234504", \
          "0.0502636, 0.0925016, 0.213547", \
          "-0.0149627, 0.0286066, 0.148164" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0790572, 0.135895, 0.314655", \
          "0.0900796, 0.142836, 0.315319", \
          "0.134437, 0.17779, 0.336942" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0707371, 0.110686, 0.232543", \
          "0.104703, 0.141875, 0.262699", \
          "0.246341, 0.285862, 0.393891" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.123168, 0.200622, 0.438625", \
          "0.128293, 0.20108, 0.440108", \
          "0.220956, 0.26869, 0.467574" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0558313, 0.0908578, 0.20033", \
          "0.0260583, 0.0625973, 0.172236", \
          "-0.0937389, -0.0468805, 0.0704116" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0721993, 0.124777, 0.29051", \
          "0.0826622, 0.131194, 0.2927", \
          "0.154161, 0.189775, 0.320879" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0613175, 0.100233, 0.221057", \
          "0.0997272, 0.135284, 0.254", \
          "0.263847, 0.300159, 0.400402" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.122634, 0.200222, 0.438649", \
          "0.130249, 0.201597, 0.439984", \
          "0.233584, 0.279566, 0.471936" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0847786, 0.128115, 0.262938", \
          "0.120372, 0.16368, 0.298675", \
          "0.238432, 0.295627, 0.433129" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0934276, 0.154988, 0.348264", \
          "0.0942192, 0.154985, 0.34839", \
          "0.152273, 0.195216, 0.356494" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0251619, 0.0366434, 0.0727476", \
          "0.0581717, 0.0744545, 0.111041", \
          "0.115978, 0.156256, 0.234713" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0321023, 0.0496273, 0.106495", \
          "0.0514788, 0.0630082, 0.109819", \
          "0.125738, 0.143257, 0.18454" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.00495271, 0.00490456, 0.00446543", \
          "0.00541662, 0.00494582, 0.00474119", \
          "0.00807137, 0.00669206, 0.00553807" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00120953, 0.00289636, 0.00784722", \
          "0.00188082, 0.00311567, 0.00778634", \
          "0.00847294, 0.00936209, 0.0114567" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00494982, 0.00490294, 0.00446156", \
          "0.00554177, 0.00494318, 0.00473971", \
          "0.00840873, 0.0069908, 0.00572249" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000604153, 0.00231226, 0.0072878", \
          "0.00126935, 0.00251641, 0.00720968", \
          "0.00786825, 0.00876206, 0.010863" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00421276, 0.00417885, 0.00389115", \
          "0.00488004, 0.00443217, 0.00407348", \
          "0.00911059, 0.0070932, 0.00503162" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000941338, 0.00248099, 0.00727923", \
          "0.00207751, 0.00307995, 0.00744191", \
          "0.0105266, 0.0110652, 0.0122158" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0142113, 0.0142088, 0.0135968", \
          "0.0141609, 0.014179, 0.0138723", \
          "0.0144468, 0.0143908, 0.0142967" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000495898, 0.000503473, 0.000509477", \
          "0.00048129, 0.000491332, 0.000503129", \
          "0.000856176, 0.000762261, 0.000659503" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 27.2160;
    cell_leakage_power : 1.39042e+07;
    leakage_power () {
      value : 150746;
      when : "!A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 29.8749;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 5.55872e+07;
      when : "!A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 29.8749;
      when : "!A&!B&CI&CLK";
    }
    leakage_power () {
      value : 5.55875e+07;
      when : "!A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 29.8749;
      when : "!A&B&!CI&CLK";
    }
    leakage_power () {
      value : 213558;
      when : "!A&B&CI&!CLK";
    }
    leakage_power () {
      value : 29.8749;
      when : "!A&B&CI&CLK";
    }
    leakage_power () {
      value : 5.55875e+07;
      when : "A&!B&!CI&!CLK";
    }
    leakage_power () {
      value : 29.8749;
      when : "A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 213558;
      when : "A&!B&CI&!CLK";
    }
    leakage_power () {
      value : 29.8749;
      when : "A&!B&CI&CLK";
    }
    leakage_power () {
      value : 423550;
      when : "A&B&!CI&!CLK";
    }
    leakage_power () {
      value : 29.8749;
      when : "A&B&!CI&CLK";
    }
    leakage_power () {
      value : 5.4703e+07;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 29.8749;
      when : "A&B&CI&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00311377;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00323289;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00588433;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00124535;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00227219;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00456485;
    }
    pin (VREF) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "(CLK|(A&B&CI)|(MAJN&(A|B|CI)))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.175301, 0.241003, 0.384163", \
          "0.204938, 0.27061, 0.413766", \
          "0.326308, 0.393312, 0.536667" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0570211, 0.111408, 0.278807", \
          "0.0572166, 0.1114, 0.278829", \
          "0.0625963, 0.114265, 0.279479" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.165999, 0.222767, 0.339343", \
          "0.149875, 0.205694, 0.321488", \
          "0.160316, 0.223801, 0.34525" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0488692, 0.0922815, 0.220227", \
          "0.0478483, 0.0909572, 0.219191", \
          "0.0595607, 0.102845, 0.225508" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.171165, 0.23683, 0.379986", \
          "0.202739, 0.268387, 0.411531", \
          "0.34685, 0.412918, 0.556018" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0570137, 0.111231, 0.278777", \
          "0.0571185, 0.111458, 0.27883", \
          "0.061515, 0.113501, 0.279344" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.172047, 0.228994, 0.345959", \
          "0.15143, 0.20864, 0.325741", \
          "0.158224, 0.221968, 0.343641" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0493483, 0.0925935, 0.220729", \
          "0.0500214, 0.0932388, 0.221048", \
          "0.0597885, 0.10325, 0.225961" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.166504, 0.232227, 0.375401", \
          "0.19014, 0.255669, 0.398779", \
          "0.320759, 0.389314, 0.532611" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.057156, 0.111405, 0.278815", \
          "0.0569789, 0.111441, 0.278801", \
          "0.0690539, 0.117826, 0.280281" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.193664, 0.250601, 0.367505", \
          "0.189579, 0.246228, 0.36285", \
          "0.203919, 0.266371, 0.389031" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0492226, 0.0924677, 0.220568", \
          "0.0490725, 0.0922431, 0.220247", \
          "0.0570649, 0.101957, 0.227332" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0446705, 0.0708243, 0.141463", \
          "0.0777801, 0.105234, 0.176212", \
          "0.135393, 0.174768, 0.248195" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0181604, 0.0475807, 0.146939", \
          "0.0202947, 0.0482063, 0.147058", \
          "0.0359143, 0.0606474, 0.149209" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.20308, 0.259905, 0.376941", \
          "0.239825, 0.296638, 0.413644", \
          "0.380331, 0.436889, 0.553656" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0491144, 0.0922641, 0.220305", \
          "0.0491137, 0.092272, 0.220311", \
          "0.0493021, 0.0924982, 0.220387" \
          );
        }
      }
      timing () {
        related_pin : "MAJN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.1071, 0.157898, 0.267323", \
          "0.133977, 0.18455, 0.294059", \
          "0.238354, 0.299057, 0.411435" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.042569, 0.0824443, 0.215167", \
          "0.0427244, 0.0827355, 0.215242", \
          "0.0636685, 0.0969781, 0.218631" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.152032, 0.207942, 0.323764", \
          "0.149875, 0.205694, 0.321488", \
          "0.160316, 0.223801, 0.34525" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0477651, 0.0907742, 0.219195", \
          "0.0478483, 0.0909572, 0.219191", \
          "0.0595607, 0.102845, 0.225508" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.00930753, 0.0129405, 0.0207504", \
          "0.00948276, 0.0131014, 0.0209935", \
          "0.0125424, 0.0161351, 0.0240306" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00301422, 0.00187008, 0.00112256", \
          "0.00296418, 0.00180661, 0.00107447", \
          "0.00377952, 0.0021988, 0.00113466" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0091273, 0.0127575, 0.020572", \
          "0.00941534, 0.0130293, 0.0209197", \
          "0.0132922, 0.016828, 0.0246963" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00303247, 0.00189721, 0.00115194", \
          "0.00316622, 0.00195309, 0.00117039", \
          "0.00380416, 0.0022367, 0.00120672" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00929892, 0.0129196, 0.0207138", \
          "0.0102093, 0.0137909, 0.0216483", \
          "0.0175731, 0.0211523, 0.0289367" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00299059, 0.00187858, 0.00114178", \
          "0.00308088, 0.00189631, 0.00113439", \
          "0.00402269, 0.00245656, 0.00126067" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00427685, 0.00445294, 0.00450506", \
          "0.00418952, 0.00434765, 0.00445309", \
          "0.0043638, 0.00442448, 0.00453528" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0111606, 0.0113508, 0.0116285", \
          "0.0112127, 0.0113287, 0.0115813", \
          "0.0114105, 0.0114499, 0.0116291" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        rise_power (energy_3x3) {
          values ( \
          "0.00819261, 0.0111582, 0.0173455", \
          "0.00936466, 0.0122677, 0.0184692", \
          "0.0164116, 0.0196931, 0.0259574" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00291996, 0.00179263, 0.0010699", \
          "0.00296418, 0.00180661, 0.00107447", \
          "0.00377952, 0.0021988, 0.00113466" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 27.2160;
    cell_leakage_power : 1.39042e+07;
    leakage_power () {
      value : 150769;
      when : "!AN&!BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 86.6727;
      when : "!AN&!BN&!CIN&CLK";
    }
    leakage_power () {
      value : 5.55872e+07;
      when : "!AN&!BN&CIN&!CLK";
    }
    leakage_power () {
      value : 86.6727;
      when : "!AN&!BN&CIN&CLK";
    }
    leakage_power () {
      value : 5.55875e+07;
      when : "!AN&BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 86.6727;
      when : "!AN&BN&!CIN&CLK";
    }
    leakage_power () {
      value : 213581;
      when : "!AN&BN&CIN&!CLK";
    }
    leakage_power () {
      value : 86.6727;
      when : "!AN&BN&CIN&CLK";
    }
    leakage_power () {
      value : 5.55875e+07;
      when : "AN&!BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 86.6727;
      when : "AN&!BN&!CIN&CLK";
    }
    leakage_power () {
      value : 213581;
      when : "AN&!BN&CIN&!CLK";
    }
    leakage_power () {
      value : 86.6727;
      when : "AN&!BN&CIN&CLK";
    }
    leakage_power () {
      value : 423573;
      when : "AN&BN&!CIN&!CLK";
    }
    leakage_power () {
      value : 86.6727;
      when : "AN&BN&!CIN&CLK";
    }
    leakage_power () {
      value : 5.4703e+07;
      when : "AN&BN&CIN&!CLK";
    }
    leakage_power () {
      value : 86.6727;
      when : "AN&BN&CIN&CLK";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00311337;
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00323242;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.00588273;
    }
    pin (MAJN) {
      direction : input;
      capacitance : 0.00124535;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0022722;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.0045648;
    }
    pin (VREF) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "(!CLK&!((AN&BN&CIN)|(MAJN&(AN|BN|CIN))))";
      max_capacitance : 0.03;
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.206127, 0.234281, 0.305687", \
          "0.189593, 0.217455, 0.288869", \
          "0.204271, 0.233562, 0.305112" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0244529, 0.0499856, 0.148655", \
          "0.0240899, 0.0503089, 0.148677", \
          "0.0266797, 0.0515734, 0.148964" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.229737, 0.267762, 0.371149", \
          "0.259455, 0.29737, 0.400792", \
          "0.382324, 0.420483, 0.523879" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0285715, 0.0660562, 0.202488", \
          "0.0288544, 0.0661744, 0.202565", \
          "0.0288632, 0.0662701, 0.202597" \
          );
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.212344, 0.240393, 0.311815", \
          "0.191895, 0.220095, 0.29152", \
          "0.202366, 0.231596, 0.303182" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0245236, 0.0505266, 0.148727", \
          "0.0245807, 0.0502796, 0.148706", \
          "0.0270039, 0.0518407, 0.148956" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.225572, 0.263586, 0.366996", \
          "0.257194, 0.295183, 0.398572", \
          "0.402124, 0.440207, 0.543602" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0283222, 0.0660581, 0.202568", \
          "0.0287354, 0.0661202, 0.202524", \
          "0.0287326, 0.0661981, 0.202588" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.233924, 0.261964, 0.333414", \
          "0.229763, 0.257758, 0.329197", \
          "0.247135, 0.276371, 0.347858" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0242716, 0.0504004, 0.148716", \
          "0.0243777, 0.0504484, 0.148715", \
          "0.0261114, 0.051339, 0.149017" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.221008, 0.258969, 0.362366", \
          "0.24448, 0.282538, 0.385928", \
          "0.378638, 0.416833, 0.52021" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0288028, 0.0661472, 0.202535", \
          "0.0280982, 0.066023, 0.202538", \
          "0.0299904, 0.0666669, 0.202621" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.243384, 0.271385, 0.342838", \
          "0.280128, 0.308129, 0.379581", \
          "0.420618, 0.448643, 0.520088" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0243401, 0.0504352, 0.148716", \
          "0.0243232, 0.0504288, 0.148715", \
          "0.0242623, 0.0503871, 0.148711" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0760993, 0.110742, 0.213429", \
          "0.110251, 0.144896, 0.247653", \
          "0.176042, 0.211532, 0.31458" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0200482, 0.0618016, 0.20109", \
          "0.0196979, 0.0616547, 0.201054", \
          "0.0225785, 0.0627373, 0.201164" \
          );
        }
      }
      timing () {
        related_pin : "MAJN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.191721, 0.219622, 0.291019", \
          "0.189593, 0.217455, 0.288869", \
          "0.204271, 0.233562, 0.305112" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0240867, 0.0503262, 0.148669", \
          "0.0240899, 0.0503089, 0.148677", \
          "0.0266797, 0.0515734, 0.148964" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.15274, 0.188956, 0.292201", \
          "0.179586, 0.2158, 0.319044", \
          "0.292106, 0.329065, 0.432371" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0243539, 0.0638535, 0.201782", \
          "0.0243675, 0.063871, 0.201788", \
          "0.02748, 0.0651284, 0.202022" \
          );
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_3x3) {
          values ( \
          "0.00295314, 0.00196084, 0.00112136", \
          "0.00291432, 0.00190524, 0.00106333", \
          "0.00353083, 0.00231442, 0.00121293" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0150355, 0.0172642, 0.0230496", \
          "0.015217, 0.0174269, 0.0232134", \
          "0.0183356, 0.0205453, 0.0263294" \
          );
        }
      }
      internal_power () {
        related_pin : "BN";
        rise_power (energy_3x3) {
          values ( \
          "0.00295502, 0.00200015, 0.00116552", \
          "0.00308791, 0.00204562, 0.0011823", \
          "0.0035561, 0.00236684, 0.00128435" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0148536, 0.0170809, 0.0228674", \
          "0.0151458, 0.0173598, 0.0231444", \
          "0.0190447, 0.0212514, 0.0270346" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_3x3) {
          values ( \
          "0.00291541, 0.00198337, 0.00114845", \
          "0.00300833, 0.00199734, 0.00113964", \
          "0.00379168, 0.00256467, 0.00139184" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0150195, 0.0172344, 0.0229985", \
          "0.0159199, 0.0181294, 0.0238921", \
          "0.0234406, 0.0256307, 0.0313889" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0141275, 0.0143855, 0.0145799", \
          "0.0141818, 0.0143614, 0.0145401", \
          "0.0143719, 0.014515, 0.0146654" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00724331, 0.00745258, 0.0074973", \
          "0.0071172, 0.00730945, 0.00737218", \
          "0.00718815, 0.00735975, 0.00746911" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        rise_power (energy_3x3) {
          values ( \
          "0.00287186, 0.00189005, 0.00105789", \
          "0.00291432, 0.00190524, 0.00106333", \
          "0.00353083, 0.00231442, 0.00121293" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0135341, 0.0157127, 0.0215721", \
          "0.014693, 0.0168702, 0.0227289", \
          "0.0221356, 0.0243071, 0.0301758" \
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
          "0.0154178, 0.0155678, 0.0157989", \
          "0.015266, 0.0152833, 0.0155017", \
          "0.0152114, 0.0151802, 0.0153515" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00602145, 0.00619243, 0.00637311", \
          "0.0057041, 0.00586478, 0.00608282", \
          "0.00555535, 0.00564725, 0.00582056" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0143869, 0.0145377, 0.0147443", \
          "0.0141925, 0.0143226, 0.0145223", \
          "0.0144646, 0.0145062, 0.0146613" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00652137, 0.00670444, 0.00694207", \
          "0.00625706, 0.00642399, 0.0066518", \
          "0.00663879, 0.00670725, 0.00685554" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0135791, 0.0137237, 0.0139262", \
          "0.013376, 0.013494, 0.0136872", \
          "0.0134666, 0.0134803, 0.0136148" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00766602, 0.00784749, 0.0080838", \
          "0.00743841, 0.00759062, 0.0078087", \
          "0.00744676, 0.00750298, 0.00765935" \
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
          "0.00601484, 0.00618851, 0.00642224", \
          "0.00575863, 0.00586161, 0.00608146", \
          "0.00555295, 0.00564547, 0.00581966" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.015407, 0.0155619, 0.0157961", \
          "0.0151437, 0.015279, 0.0154994", \
          "0.0151166, 0.0151778, 0.01535" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00684887, 0.00701349, 0.00722484", \
          "0.00660824, 0.00676065, 0.00695927", \
          "0.00663724, 0.00670607, 0.0068549" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0145203, 0.0146738, 0.0149059", \
          "0.0143222, 0.0144548, 0.0146698", \
          "0.0144614, 0.014504, 0.0146599" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.00736838, 0.00753983, 0.00776125", \
          "0.00714875, 0.00730251, 0.00750805", \
          "0.00707536, 0.00714366, 0.00729564" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0134181, 0.0135681, 0.0139251", \
          "0.0132158, 0.0133468, 0.0136862", \
          "0.0132243, 0.0132628, 0.0136142" \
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
          "0.0204379, 0.0205319, 0.0206399", \
          "0.020169, 0.0202603, 0.0203681", \
          "0.0199807, 0.0200772, 0.0201857" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0197712, 0.0199099, 0.0200656", \
          "0.0195078, 0.0196422, 0.0197963", \
          "0.0192373, 0.0193592, 0.0195104" \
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
          "0.020397, 0.0204947, 0.0206071", \
          "0.0201279, 0.020223, 0.0203353", \
          "0.0199398, 0.0200395, 0.0201534" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0196229, 0.019761, 0.0199183", \
          "0.0193595, 0.0194934, 0.019649", \
          "0.0190909, 0.0192123, 0.0193628" \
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
          "0.0197719, 0.0199106, 0.0200656", \
          "0.0195082, 0.0196427, 0.0197963", \
          "0.0192374, 0.0193592, 0.0195098" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0204388, 0.0205332, 0.0206417", \
          "0.0201697, 0.0202615, 0.0203697", \
          "0.0199812, 0.0200779, 0.0201868" \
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
          "0.0196236, 0.0197616, 0.0199182", \
          "0.0193599, 0.0194939, 0.0196487", \
          "0.019091, 0.0192123, 0.0193619" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0203979, 0.020496, 0.020609", \
          "0.0201285, 0.0202242, 0.0203371", \
          "0.0199403, 0.0200403, 0.0201549" \
          );
        }
      }
    }
  }
}
