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
          "0.0802455, 0.125951, 0.267441", \
          "0.0591388, 0.106222, 0.246465", \
          "-0.00214321, 0.0459822, 0.182561" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0631746, 0.109174, 0.253999", \
          "0.0703561, 0.112322, 0.253961", \
          "0.0975442, 0.131839, 0.264856" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0711552, 0.111662, 0.23656", \
          "0.105167, 0.142939, 0.266195", \
          "0.24757, 0.287411, 0.396892" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.107735, 0.179184, 0.395353", \
          "0.111003, 0.178546, 0.395109", \
          "0.193792, 0.235461, 0.41241" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0811448, 0.126925, 0.268455", \
          "0.0599451, 0.107128, 0.247422", \
          "-0.00181884, 0.0463701, 0.183225" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0631686, 0.109155, 0.254009", \
          "0.0707481, 0.112424, 0.253966", \
          "0.097606, 0.132027, 0.265433" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.071499, 0.112173, 0.237191", \
          "0.105482, 0.143329, 0.266719", \
          "0.247927, 0.287808, 0.397321" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.107826, 0.179249, 0.395446", \
          "0.111021, 0.178614, 0.395204", \
          "0.193977, 0.235636, 0.412521" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.0552737, 0.0899103, 0.198115", \
          "0.0254435, 0.0615393, 0.169968", \
          "-0.0948904, -0.0483265, 0.0680056" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0629844, 0.109011, 0.25391", \
          "0.0718335, 0.114791, 0.255401", \
          "0.134287, 0.166064, 0.278895" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0621281, 0.10168, 0.225638", \
          "0.100558, 0.1367, 0.257977", \
          "0.265503, 0.302073, 0.403872" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.107308, 0.17888, 0.395238", \
          "0.111992, 0.178749, 0.395018", \
          "0.202464, 0.242935, 0.414175" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "0.10352, 0.159575, 0.3344", \
          "0.139083, 0.195141, 0.370077", \
          "0.264938, 0.329826, 0.504476" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0664275, 0.112536, 0.257592", \
          "0.0664855, 0.112512, 0.25761", \
          "0.0877457, 0.119597, 0.257596" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0202742, 0.0282008, 0.0531619", \
          "0.0487408, 0.0631258, 0.0913815", \
          "0.0923205, 0.128307, 0.197667" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0157826, 0.0249016, 0.0586056", \
          "0.0336524, 0.0404289, 0.0634428", \
          "0.0896865, 0.105218, 0.135154" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ( \
          "0.0145243, 0.014589, 0.0142711", \
          "0.0203137, 0.0202834, 0.0201311", \
          "0.0452003, 0.0445088, 0.0433742" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00130053, 0.00306933, 0.00839872", \
          "0.00197387, 0.00328904, 0.00826407", \
          "0.00866124, 0.00959323, 0.011865" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.0151796, 0.0152493, 0.0149332", \
          "0.020956, 0.0209314, 0.0207866", \
          "0.0458347, 0.0451459, 0.0440177" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000694709, 0.00248889, 0.00783884", \
          "0.00136199, 0.00268929, 0.00768692", \
          "0.00805686, 0.00899352, 0.0112707" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0122922, 0.0123012, 0.0120664", \
          "0.0169457, 0.0169043, 0.0167758", \
          "0.0356729, 0.0352028, 0.0345281" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0010377, 0.00265295, 0.00782238", \
          "0.00217628, 0.00324825, 0.00791404", \
          "0.0107235, 0.0112927, 0.0126283" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0142153, 0.014216, 0.0136493", \
          "0.0141639, 0.0141838, 0.013901", \
          "0.014449, 0.0143935, 0.0143029" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.000493262, 0.000501334, 0.000507975", \
          "0.000479346, 0.000489367, 0.000501474", \
          "0.000856232, 0.000762324, 0.00065812" \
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
          "0.00934852, 0.0129955, 0.020836", \
          "0.00954432, 0.013177, 0.0210997", \
          "0.0126832, 0.0162903, 0.0242164" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0112514, 0.0113883, 0.0115872", \
          "0.0135012, 0.013573, 0.0137338", \
          "0.0286606, 0.0286209, 0.0287123" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00916742, 0.0128117, 0.0206567", \
          "0.00947644, 0.0131044, 0.0210254", \
          "0.0134375, 0.0169873, 0.0248862" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0117821, 0.011937, 0.0121621", \
          "0.0144456, 0.0145204, 0.0147128", \
          "0.0284317, 0.0284006, 0.0285097" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0093765, 0.013025, 0.0208798", \
          "0.0103251, 0.0139345, 0.0218525", \
          "0.0178501, 0.0214584, 0.0293035" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0126187, 0.0128001, 0.0130378", \
          "0.0161399, 0.0162242, 0.0164097", \
          "0.031581, 0.0315526, 0.0316537" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00428995, 0.00447163, 0.00453883", \
          "0.00422393, 0.00438792, 0.00450852", \
          "0.0044639, 0.00453298, 0.00465947" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0111606, 0.0113508, 0.0116285", \
          "0.0112127, 0.0113287, 0.0115814", \
          "0.0114105, 0.0114499, 0.0116291" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        rise_power (energy_3x3) {
          values ( \
          "0.00821904, 0.0111954, 0.0174062", \
          "0.00941107, 0.0123249, 0.0185498", \
          "0.0165337, 0.0198282, 0.0261164" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00991249, 0.0100322, 0.0102083", \
          "0.0135012, 0.013573, 0.0137338", \
          "0.0286606, 0.0286209, 0.0287123" \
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
          "0.0142257, 0.0144335, 0.0146081", \
          "0.0164786, 0.0166225, 0.0167632", \
          "0.0316166, 0.03173, 0.0318655" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0150881, 0.0173249, 0.0231324", \
          "0.0152902, 0.0175082, 0.0233168", \
          "0.0184885, 0.0207063, 0.0265125" \
          );
        }
      }
      internal_power () {
        related_pin : "BN";
        rise_power (energy_3x3) {
          values ( \
          "0.0147587, 0.014986, 0.0151868", \
          "0.0174195, 0.0175828, 0.0177624", \
          "0.0313896, 0.0315104, 0.0316633" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0149053, 0.0171407, 0.0229494", \
          "0.0152185, 0.0174406, 0.0232473", \
          "0.0192018, 0.0214166, 0.0272219" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_3x3) {
          values ( \
          "0.0155956, 0.0158449, 0.016044", \
          "0.0191172, 0.0192793, 0.0194454", \
          "0.0345384, 0.0346631, 0.0348052" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0151202, 0.0173511, 0.023159", \
          "0.0160588, 0.0182844, 0.0240908", \
          "0.0237421, 0.0259484, 0.0317505" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0141275, 0.0143855, 0.0145799", \
          "0.0141818, 0.0143614, 0.0145401", \
          "0.0143719, 0.0145151, 0.0146655" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00726312, 0.00747979, 0.00754644", \
          "0.00715854, 0.00735819, 0.00744287", \
          "0.00729694, 0.00747612, 0.0076075" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        rise_power (energy_3x3) {
          values ( \
          "0.0128896, 0.0130678, 0.0132149", \
          "0.0164786, 0.0166225, 0.0167632", \
          "0.0316166, 0.03173, 0.0318655" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0135702, 0.0157566, 0.0216381", \
          "0.0147491, 0.0169341, 0.0228149", \
          "0.0222691, 0.0244485, 0.0303393" \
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
          "0.015266, 0.0152834, 0.0155018", \
          "0.0152115, 0.0151803, 0.0153516" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0060215, 0.00619248, 0.00637316", \
          "0.00570416, 0.00586485, 0.0060829", \
          "0.00555549, 0.00564739, 0.00582072" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.014387, 0.0145378, 0.0147444", \
          "0.0141925, 0.0143226, 0.0145224", \
          "0.0144647, 0.0145064, 0.0146614" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00652141, 0.00670449, 0.00694213", \
          "0.00625713, 0.00642406, 0.00665188", \
          "0.00663891, 0.00670737, 0.00685568" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0135791, 0.0137237, 0.0139263", \
          "0.0133761, 0.013494, 0.0136873", \
          "0.0134667, 0.0134804, 0.0136149" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00766606, 0.00784754, 0.00808385", \
          "0.00743847, 0.00759068, 0.00780878", \
          "0.00744688, 0.00750311, 0.00765949" \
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
          "0.00601487, 0.00618854, 0.00642229", \
          "0.00569937, 0.00586167, 0.00608153", \
          "0.00555307, 0.00564559, 0.0058198" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.015407, 0.015562, 0.0157962", \
          "0.0151437, 0.0152791, 0.0154995", \
          "0.0151167, 0.0151779, 0.0153501" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ( \
          "0.00684889, 0.00701351, 0.00722488", \
          "0.00660828, 0.00676069, 0.00695933", \
          "0.00663735, 0.00670618, 0.00685502" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0145204, 0.0146739, 0.014906", \
          "0.0143223, 0.0144548, 0.0146698", \
          "0.0144615, 0.0145041, 0.0146601" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_3x3) {
          values ( \
          "0.0073684, 0.00753985, 0.00776129", \
          "0.00714879, 0.00730256, 0.00750811", \
          "0.00707547, 0.00714377, 0.00729577" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0134181, 0.0135682, 0.0139251", \
          "0.0132158, 0.0133469, 0.0136862", \
          "0.0132244, 0.0132629, 0.0136143" \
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
          "0.0204381, 0.0205321, 0.0206402", \
          "0.0201693, 0.0202606, 0.0203684", \
          "0.0199815, 0.020078, 0.0201866" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0197733, 0.0199122, 0.0200685", \
          "0.0195109, 0.0196455, 0.0198003", \
          "0.0192446, 0.0193668, 0.0195189" \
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
          "0.0203972, 0.0204948, 0.020607", \
          "0.0201281, 0.0202232, 0.0203351", \
          "0.0199405, 0.0200402, 0.0201527" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.019625, 0.0197633, 0.0199215", \
          "0.0193626, 0.0194967, 0.0196535", \
          "0.0190983, 0.0192199, 0.0193729" \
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
          "0.0197742, 0.0199134, 0.0200701", \
          "0.0195116, 0.0196466, 0.0198019", \
          "0.019245, 0.0193674, 0.0195201" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.020439, 0.0205335, 0.020642", \
          "0.02017, 0.0202618, 0.0203702", \
          "0.019982, 0.0200787, 0.0201879" \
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
          "0.019626, 0.0197645, 0.0199231", \
          "0.0193633, 0.0194978, 0.019655", \
          "0.0190987, 0.0192206, 0.0193741" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.020398, 0.0204962, 0.0206088", \
          "0.0201288, 0.0202245, 0.0203369", \
          "0.0199409, 0.020041, 0.020154" \
          );
        }
      }
    }
  }
}
