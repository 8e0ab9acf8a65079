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
    cell_leakage_power : 6.07652e+07;
    leakage_power () {
      value : 40.5836;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 68.2098;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 86.9167;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 1.18869e+08;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 86.9167;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 1.18869e+08;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 1.23429e+08;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 1.24955e+08;
      when : "A&B&CI";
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
      capacitance : 0.00248555;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00507121;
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
          "0.0717986, 0.111347, 0.23355", \
          "0.0495469, 0.0915778, 0.212604", \
          "-0.0152757, 0.0282398, 0.147577" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0790903, 0.13597, 0.314817", \
          "0.0895851, 0.1425, 0.315454", \
          "0.134378, 0.177622, 0.33632" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0689529, 0.108631, 0.231225", \
          "0.103361, 0.140082, 0.260924", \
          "0.245623, 0.285007, 0.392569" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.117716, 0.195423, 0.437544", \
          "0.123556, 0.196231, 0.437125", \
          "0.216671, 0.264369, 0.463294" \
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
          "0.072742, 0.112327, 0.234571", \
          "0.0502709, 0.0925104, 0.213569", \
          "-0.0149594, 0.0286093, 0.148162" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0790849, 0.135933, 0.314819", \
          "0.0900953, 0.142857, 0.31537", \
          "0.134442, 0.177795, 0.336938" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0687704, 0.108531, 0.231218", \
          "0.103525, 0.140242, 0.261134", \
          "0.245983, 0.285392, 0.392957" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.117759, 0.195455, 0.437544", \
          "0.123751, 0.196295, 0.437145", \
          "0.216895, 0.264573, 0.46343" \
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
          "0.0558408, 0.0908703, 0.200407", \
          "0.0260648, 0.0626062, 0.172287", \
          "-0.0937361, -0.0468781, 0.0704897" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0722229, 0.124811, 0.290597", \
          "0.0826807, 0.131213, 0.292709", \
          "0.154167, 0.189779, 0.320771" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.0603287, 0.0992904, 0.221156", \
          "0.0993885, 0.134908, 0.254073", \
          "0.264092, 0.300294, 0.400351" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.117188, 0.195109, 0.437424", \
          "0.12521, 0.196547, 0.437048", \
          "0.228155, 0.274229, 0.467083" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00455053, 0.00451032, 0.00444368", \
          "0.00510597, 0.00450903, 0.00443482", \
          "0.00792184, 0.00649635, 0.00521762" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00156962, 0.00319272, 0.00794762", \
          "0.00236603, 0.00352674, 0.00800775", \
          "0.00907855, 0.00994888, 0.0119774" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00454695, 0.00450821, 0.00444207", \
          "0.005113, 0.00450626, 0.00443417", \
          "0.0079593, 0.00653259, 0.00524206" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00156537, 0.00320075, 0.00796917", \
          "0.00237014, 0.00353064, 0.00802049", \
          "0.00907842, 0.00995156, 0.01198" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00386179, 0.00382901, 0.00377057", \
          "0.00451531, 0.00406042, 0.003771", \
          "0.00871878, 0.00669704, 0.00461886" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00180001, 0.00330512, 0.00794111", \
          "0.00294967, 0.00393861, 0.0081768", \
          "0.0113837, 0.0119231, 0.0130801" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_even) {
    area : 27.2160;
    cell_leakage_power : 2.78083e+07;
    leakage_power () {
      value : 150694;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 5.55872e+07;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 5.55875e+07;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 213506;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 5.55875e+07;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 213507;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 423499;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 5.4703e+07;
      when : "A&B&CI";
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
      capacitance : 0.00183228;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00464473;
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
          "0.172822, 0.238491, 0.381645", \
          "0.202085, 0.267742, 0.410893", \
          "0.325479, 0.392526, 0.53587" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0569692, 0.111305, 0.278751", \
          "0.0570393, 0.111443, 0.278819", \
          "0.0626999, 0.114306, 0.279521" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.165997, 0.222764, 0.339339", \
          "0.15011, 0.205935, 0.321728", \
          "0.160666, 0.224101, 0.345522" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0488688, 0.0922801, 0.220224", \
          "0.0478452, 0.0909779, 0.219189", \
          "0.059486, 0.102793, 0.225476" \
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
          "0.169838, 0.235527, 0.378684", \
          "0.201713, 0.267344, 0.410486", \
          "0.346714, 0.412789, 0.555883" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.057149, 0.111291, 0.278804", \
          "0.0569833, 0.111449, 0.278818", \
          "0.0615338, 0.113507, 0.279351" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.176093, 0.23317, 0.350181", \
          "0.156489, 0.213611, 0.330712", \
          "0.161639, 0.225186, 0.346802" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0492566, 0.0927976, 0.220907", \
          "0.0496364, 0.093063, 0.22099", \
          "0.0596641, 0.103094, 0.225938" \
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
          "0.166504, 0.232227, 0.375401", \
          "0.19014, 0.25567, 0.39878", \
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
          "0.0492225, 0.0924677, 0.220568", \
          "0.0490725, 0.092243, 0.220247", \
          "0.0570649, 0.101957, 0.227332" \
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
          "0.105964, 0.15586, 0.265146", \
          "0.13285, 0.182514, 0.291882", \
          "0.236295, 0.296042, 0.40852" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0411468, 0.0817939, 0.215018", \
          "0.0413159, 0.08206, 0.215093", \
          "0.061377, 0.0962658, 0.21876" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.152055, 0.207965, 0.32448", \
          "0.15011, 0.206267, 0.322846", \
          "0.161639, 0.225186, 0.346802" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0477667, 0.0907743, 0.22044", \
          "0.0478452, 0.0919733, 0.220292", \
          "0.0596641, 0.103094, 0.225938" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00920866, 0.0128289, 0.0207624", \
          "0.00942055, 0.0130337, 0.0209645", \
          "0.0126785, 0.0162696, 0.0241566" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00311859, 0.00193167, 0.00114834", \
          "0.00294628, 0.00181287, 0.00108582", \
          "0.00364134, 0.00212659, 0.0011328" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00926836, 0.0128905, 0.0208252", \
          "0.00958413, 0.013194, 0.021124", \
          "0.0135298, 0.0170647, 0.0249293" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00321547, 0.00201093, 0.00120101", \
          "0.00323185, 0.00201793, 0.00119964", \
          "0.00374896, 0.00222226, 0.00120705" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0090919, 0.0127046, 0.0206151", \
          "0.00999235, 0.0135728, 0.0214667", \
          "0.0173545, 0.0209337, 0.0287178" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00317356, 0.00197906, 0.00118099", \
          "0.00312596, 0.00194156, 0.00115567", \
          "0.00406802, 0.00248845, 0.00125722" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00865222, 0.0115686, 0.0177558", \
          "0.00982399, 0.0126776, 0.0188726", \
          "0.0168148, 0.0200493, 0.0263214" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.00294436, 0.00181127, 0.00115425", \
          "0.00294628, 0.00192736, 0.00115106", \
          "0.00374896, 0.00222226, 0.00120705" \
          );
        }
      }
    }
  }
  cell (ftl_hs_sum_odd) {
    area : 27.2160;
    cell_leakage_power : 2.78083e+07;
    leakage_power () {
      value : 150717;
      when : "!AN&!BN&!CIN";
    }
    leakage_power () {
      value : 5.55872e+07;
      when : "!AN&!BN&CIN";
    }
    leakage_power () {
      value : 5.55875e+07;
      when : "!AN&BN&!CIN";
    }
    leakage_power () {
      value : 213529;
      when : "!AN&BN&CIN";
    }
    leakage_power () {
      value : 5.55875e+07;
      when : "AN&!BN&!CIN";
    }
    leakage_power () {
      value : 213530;
      when : "AN&!BN&CIN";
    }
    leakage_power () {
      value : 423522;
      when : "AN&BN&!CIN";
    }
    leakage_power () {
      value : 5.4703e+07;
      when : "AN&BN&CIN";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00311337;
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00323241;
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
      capacitance : 0.00183234;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.00464471;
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
          "0.206125, 0.234278, 0.305684", \
          "0.189832, 0.21769, 0.289112", \
          "0.204579, 0.233878, 0.305424" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0244527, 0.0499861, 0.148655", \
          "0.0240546, 0.0502959, 0.148677", \
          "0.026577, 0.0515112, 0.148971" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.227205, 0.265258, 0.368654", \
          "0.256512, 0.294534, 0.39792", \
          "0.381558, 0.419691, 0.523095" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0281022, 0.0660423, 0.202549", \
          "0.0285937, 0.0660666, 0.202505", \
          "0.0290853, 0.0662661, 0.202603" \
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
          "0.216374, 0.244593, 0.316003", \
          "0.196859, 0.225101, 0.296515", \
          "0.205561, 0.234936, 0.30648" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0245402, 0.0499742, 0.148658", \
          "0.0242202, 0.0505282, 0.148708", \
          "0.0264387, 0.0514266, 0.149004" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.224305, 0.262265, 0.365692", \
          "0.256119, 0.294154, 0.397541", \
          "0.401999, 0.440078, 0.543474" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0286549, 0.0660935, 0.202572", \
          "0.0284855, 0.0660275, 0.2025", \
          "0.0287708, 0.0661974, 0.202589" \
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
          "0.221009, 0.258969, 0.362366", \
          "0.24448, 0.282538, 0.385929", \
          "0.378638, 0.416833, 0.52021" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0288029, 0.0661472, 0.202535", \
          "0.0280982, 0.066023, 0.202538", \
          "0.0299904, 0.0666669, 0.202621" \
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
          "0.191744, 0.219645, 0.291041", \
          "0.189832, 0.217781, 0.289217", \
          "0.205561, 0.234936, 0.30648" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "0.0240893, 0.0503265, 0.148669", \
          "0.0240546, 0.0504066, 0.148708", \
          "0.0264387, 0.0514266, 0.149004" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "0.150832, 0.187099, 0.290326", \
          "0.177691, 0.213947, 0.317166", \
          "0.289079, 0.326162, 0.429448" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "0.0240409, 0.063721, 0.201751", \
          "0.0241101, 0.0637149, 0.201743", \
          "0.0266614, 0.0650214, 0.201993" \
          );
        }
      }
      internal_power () {
        related_pin : "AN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00306749, 0.00200258, 0.00113014", \
          "0.00290734, 0.00189442, 0.00105601", \
          "0.00342825, 0.00222745, 0.00117659" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0149399, 0.0171545, 0.0229371", \
          "0.0151539, 0.0173664, 0.0231483", \
          "0.0184789, 0.0206857, 0.0264673" \
          );
        }
      }
      internal_power () {
        related_pin : "BN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.0031575, 0.00208211, 0.00119224", \
          "0.00316924, 0.00209343, 0.00119563", \
          "0.00353519, 0.00232195, 0.00125831" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0150051, 0.0172149, 0.0230005", \
          "0.0153165, 0.0175306, 0.0233138", \
          "0.0192873, 0.0214932, 0.0272752" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00310739, 0.00206223, 0.00117152", \
          "0.00306185, 0.00202436, 0.00114308", \
          "0.00382169, 0.00257171, 0.00136638" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.01482, 0.0170219, 0.0227853", \
          "0.0157085, 0.0179161, 0.0236787", \
          "0.0232272, 0.0254173, 0.0311755" \
          );
        }
      }
      internal_power () {
        related_pin : "MAJN";
        when : "!CLK";
        rise_power (energy_3x3) {
          values ( \
          "0.00290912, 0.0018898, 0.00105634", \
          "0.00290734, 0.00201171, 0.00113799", \
          "0.00353519, 0.00232195, 0.00125831" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
          "0.0139584, 0.0161418, 0.0219973", \
          "0.0151175, 0.0172987, 0.0231533", \
          "0.0224912, 0.0246731, 0.0305388" \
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
